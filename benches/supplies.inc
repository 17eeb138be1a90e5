* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd_lv}
Vrefsrc vrefsrc 0 1.024
Rrefsrc vrefsrc vref 10
