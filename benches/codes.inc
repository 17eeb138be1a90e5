* START AND TRIM CODES from the parameters start_code and trim_code, on 1.2 V levels
Vst0 st0 0 {vdd_lv * (start_code - 2 * floor(start_code / 2))}
Vst1 st1 0 {vdd_lv * (floor(start_code / 2) - 2 * floor(start_code / 4))}
Vst2 st2 0 {vdd_lv * (floor(start_code / 4) - 2 * floor(start_code / 8))}
Vst3 st3 0 {vdd_lv * floor(start_code / 8)}
Vtr0 tr0 0 {vdd_lv * (trim_code - 2 * floor(trim_code / 2))}
Vtr1 tr1 0 {vdd_lv * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtr2 tr2 0 {vdd_lv * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtr3 tr3 0 {vdd_lv * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtr4 tr4 0 {vdd_lv * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
Vtr5 tr5 0 {vdd_lv * floor(trim_code / 32)}
