* MID-SCALE HOLDS
* The ramp has no operating point, so an ideal 0.512 V in series with 1 GH holds Cint at mid-scale.
* hg has no DC path with the reset open, so it is held the same way at vs + (vint - vs) / 4.
Vhold hold xdut.x 0.512
Lhold xdut.vint held 1G
Rhold held hold 1m
Bhghold hghold 0 V=v(xdut.vs) + 0.25 * (v(xdut.vint) - v(xdut.vs))
Lhghold xdut.xper.hg hgheld 1G
Rhghold hgheld hghold 1m
