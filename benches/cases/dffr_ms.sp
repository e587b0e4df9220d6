dffr_ms function

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include ../../tests/cases/cells/dffr_ms.cdl

vdd vdd 0 {vdd}
vss vss 0 0
* rising edges at 2, 6, 10, 14, 18, 22 and 26 ns
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
vd d 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 6.5n 0 6.55n {vdd} 23n {vdd} 23.05n 0)
* reset at the start, from 11 to 15 ns over both clock levels, and from 20.5 to 21 ns while the clock is low
vrn rn 0 pwl(0 0 0.5n 0 0.55n {vdd} 11n {vdd} 11.05n 0 15n 0 15.05n {vdd} 20.5n {vdd} 20.55n 0 21n 0 21.05n {vdd})
xdut d clk rn q vdd vss dffr_ms
cload q 0 5f

.control
tran 5p 27n 0 5p
let rail = v(vdd)[0]
let half = rail / 2
set labels = ( "rn 0 at the start, q 0" "clk 0, d rises, q holds 0" "rising edge takes d 1, d falls while clk 1" "falling edge with d 0, q holds 1" "rising edge takes d 0, d rises while clk 1" "falling edge with d 1, q holds 0" "rising edge takes d 1" "rn 0 while clk 1 and d 1 clears q" "rn 0 holds q 0 over a falling and a rising edge with d 1" "rn released while clk 1, q 0 until the next edge" "rising edge takes d 1 after reset" "rn 0 while clk 0 clears q, q 0 after release" "rising edge takes d 1, d falls while clk 1" "rising edge takes d 0" )
compose start values 0.1n 0.6n 2.3n 4.1n 6.3n 8.1n 10.3n 11.2n 12.1n 15.1n 18.3n 20.7n 22.3n 26.3n
compose stop values 0.5n 2n 4n 6n 8n 10n 11n 12n 15n 18n 20.5n 22n 26n 27n
compose want values 0 0 1 1 0 0 1 0 0 0 1 0 1 0
let index = 0
while index < length(want)
  let from = start[index]
  let to = stop[index]
  let level = want[index] * rail
  meas tran low min v(q) from=$&from to=$&to
  meas tran high max v(q) from=$&from to=$&to
  let label = index + 1
  if low > level - 0.1 * rail & high < level + 0.1 * rail
    echo PASS dffr_ms $labels[$&label]
  else
    echo FAIL dffr_ms $labels[$&label] measured from $&low to $&high V
  end
  let index = index + 1
end
* rn to q at 50 %, with the clock high and with it low
meas tran clear_high trig v(rn) val=$&half fall=1 td=10.5n targ v(q) val=$&half fall=1 td=10.5n
meas tran clear_low trig v(rn) val=$&half fall=1 td=20n targ v(q) val=$&half fall=1 td=20n
let high_ps = clear_high * 1e12
let low_ps = clear_low * 1e12
if clear_high < 150p
  echo PASS dffr_ms rn to q with clk 1 in $&high_ps ps
else
  echo FAIL dffr_ms rn to q with clk 1 in $&high_ps ps, limit 150 ps
end
if clear_low < 150p
  echo PASS dffr_ms rn to q with clk 0 in $&low_ps ps
else
  echo FAIL dffr_ms rn to q with clk 0 in $&low_ps ps, limit 150 ps
end
quit
.endc
.end
