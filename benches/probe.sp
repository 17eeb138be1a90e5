probe bench
Vdd vdd 0 {vdd}
Vr rst 0 {vdd}
Vb rstb 0 0
Vx x 0 0.5
xdut x vint rst rstb 0 rstsw
Rl vint 0 1meg
.control
op
print v(vint)
echo "probe_v = $&v(vint)"
.endc
.end
