* every trim code in turn; echo keeps six digits, so the excess over the nominal unit count is written
let level = @Vdvdd[dc]
echo "code excess" > trim.dat
let code = 0
while code < 64
  .include benches/setcode.inc
  op
  let excess = (v(x) - v(vlo)) / (-i(Vx)) - (94 + code) * 10.88e3
  echo "$&code $&excess" >> trim.dat
  * every analysis keeps a plot, so the loop drops them to bound the memory
  destroy all
  let code = code + 1
end
