* Sources
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0 100p 100p 7.7125n 15.625n)
ven en 0 pwl(0 0 10n 0 10.1n 1.2)
vfast fast 0 1.2
vcmp cmp 0 pwl(0 0 300n 0 300.1n 1.2)

* Step CODE from 5 to 10 in RUN
vcode0 code0 0 pwl(0 1.2 400n 1.2 400.1n 0)
vcode1 code1 0 pwl(0 0 400n 0 400.1n 1.2)
vcode2 code2 0 pwl(0 1.2 400n 1.2 400.1n 0)
vcode3 code3 0 pwl(0 0 400n 0 400.1n 1.2)

xctl clk en cmp fast code0 code1 code2 code3 dcode0 dcode1 dcode2 dcode3 boost ready vdd 0 cultrim_ctl

.control
set num_threads=1
tran 0.1n 450n
let sample = 0
foreach instant 5n 100n 304n 340n 420n
  meas tran d0 find v(dcode0) at=$instant
  meas tran d1 find v(dcode1) at=$instant
  meas tran d2 find v(dcode2) at=$instant
  meas tran d3 find v(dcode3) at=$instant
  meas tran b find v(boost) at=$instant
  meas tran r find v(ready) at=$instant
  echo "at $instant levels $&d0 $&d1 $&d2 $&d3 $&b $&r"
end
.endc
.end
