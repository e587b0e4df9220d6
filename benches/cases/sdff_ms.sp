sdff_ms function

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include ../../tests/cases/cells/sdff_ms.cdl

vdd vdd 0 {vdd}
vss vss 0 0
* rising edges at 2, 6, 10, 14 and 18 ns
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
* si is the opposite of d at every rising edge
vd d 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 6.5n 0 6.55n {vdd} 14.5n {vdd} 14.55n 0 18.5n 0 18.55n {vdd})
vsi si 0 pwl(0 0 4.5n 0 4.55n {vdd} 8.5n {vdd} 8.55n 0 14.5n 0 14.55n {vdd} 18.5n {vdd} 18.55n 0)
* scan enable rises at 12.5 ns while the clock is low
vse se 0 pwl(0 0 12.5n 0 12.55n {vdd})
xdut d si se clk q vdd vss sdff_ms
cload q 0 5f

.control
tran 5p 22n 0 5p
let rail = v(vdd)[0]
set labels = ( "se 0, rising edge takes d 1 over si 0, d falls while clk 1" "falling edge with d 0, q holds 1, si rises while clk 0" "rising edge takes d 0 over si 1, d rises while clk 1" "falling edge with d 1, q holds 0, si falls while clk 0" "rising edge takes d 1 over si 0, se rises while clk 0 and q holds 1" "se 1, rising edge takes si 0 over d 1, si rises and d falls while clk 1" "falling edge with si 1, q holds 0" "rising edge takes si 1 over d 0, si falls and d rises while clk 1" "falling edge with si 0, q holds 1" )
compose start values 2.3n 4.1n 6.3n 8.1n 10.3n 14.3n 16.1n 18.3n 20.1n
compose stop values 4n 6n 8n 10n 14n 16n 18n 20n 22n
compose want values 1 1 0 0 1 0 0 1 1
let index = 0
while index < length(want)
  let from = start[index]
  let to = stop[index]
  let level = want[index] * rail
  meas tran low min v(q) from=$&from to=$&to
  meas tran high max v(q) from=$&from to=$&to
  let label = index + 1
  if low > level - 0.1 * rail & high < level + 0.1 * rail
    echo PASS sdff_ms $labels[$&label]
  else
    echo FAIL sdff_ms $labels[$&label] measured from $&low to $&high V
  end
  let index = index + 1
end
quit
.endc
.end
