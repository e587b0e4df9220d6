latch_tg function

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include ../../tests/cases/cells/latch_tg.cdl

vdd vdd 0 {vdd}
vss vss 0 0
* open from 0 to 4 ns, 8 to 10 ns and from 14 ns on, D toggles while the latch is closed
vclk clk 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0 14n 0 14.05n {vdd})
vd d 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd}
+ 11n {vdd} 11.05n 0 12n 0 12.05n {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd})
xdut d clk q vdd vss latch_tg
cload q 0 5f

.control
tran 5p 16n 0 5p
let rail = v(vdd)[0]
set labels = ( "clk 1, d 1, q follows 1" "clk 1, d 0, q follows 0" "clk 0, d toggles, q holds 0" "clk 1, d 1, q follows 1 again" "clk 0, d toggles, q holds 1" "clk 1, d 0, q follows 0 again" "clk 1, d 1, q follows a late rise" )
compose start values 0.3n 2.3n 4.2n 8.3n 10.2n 14.3n 15.3n
compose stop values 2n 4n 8n 10n 14n 15n 16n
compose want values 1 0 0 1 1 0 1
let index = 0
while index < length(want)
  let from = start[index]
  let to = stop[index]
  let level = want[index] * rail
  meas tran low min v(q) from=$&from to=$&to
  meas tran high max v(q) from=$&from to=$&to
  let label = index + 1
  if low > level - 0.1 * rail & high < level + 0.1 * rail
    echo PASS latch_tg $labels[$&label]
  else
    echo FAIL latch_tg $labels[$&label] measured from $&low to $&high V
  end
  let index = index + 1
end
quit
.endc
.end
