mux2_aoi function

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include ../../tests/cases/cells/mux2_aoi.cdl

vdd vdd 0 {vdd}
vss vss 0 0
* A0, A1 and S count through all eight states, two nanoseconds each
va0 a0 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
va1 a1 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
vs s 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
xdut a0 a1 s x vdd vss mux2_aoi
cload x 0 5f

.control
tran 5p 16n 0 5p
let rail = v(vdd)[0]
set labels = ( "s 0, a0 0, a1 0, x 0" "s 0, a0 1, a1 0, x 1" "s 0, a0 0, a1 1, x 0" "s 0, a0 1, a1 1, x 1" "s 1, a0 0, a1 0, x 0" "s 1, a0 1, a1 0, x 0" "s 1, a0 0, a1 1, x 1" "s 1, a0 1, a1 1, x 1" )
compose start values 0.5n 2.5n 4.5n 6.5n 8.5n 10.5n 12.5n 14.5n
compose stop values 1.95n 3.95n 5.95n 7.95n 9.95n 11.95n 13.95n 15.95n
compose want values 0 1 0 1 0 0 1 1
let index = 0
while index < length(want)
  let from = start[index]
  let to = stop[index]
  let level = want[index] * rail
  meas tran low min v(x) from=$&from to=$&to
  meas tran high max v(x) from=$&from to=$&to
  let label = index + 1
  if low > level - 0.1 * rail & high < level + 0.1 * rail
    echo PASS mux2_aoi $labels[$&label]
  else
    echo FAIL mux2_aoi $labels[$&label] measured from $&low to $&high V
  end
  let index = index + 1
end
quit
.endc
.end
