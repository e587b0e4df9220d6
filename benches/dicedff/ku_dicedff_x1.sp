ku_dicedff_x1 function

* corner, supply and the netlist under test, written by run.sh
.include header.spice

vdd vdd 0 {vdd}
vss vss 0 0
* rising edges every 4 ns from 2 ns, high for 2 ns, except at 30 and 34 ns where the clock is high for 1 ns,
* the phase after which a storage node driving q straight lost its data at 0.3 pF (design review, R1)
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0
+ 18n 0 18.05n {vdd} 20n {vdd} 20.05n 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0
+ 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0 30n 0 30.05n {vdd} 31n {vdd} 31.05n 0
+ 34n 0 34.05n {vdd} 35n {vdd} 35.05n 0 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0)
* d is 1 at the rising edges at 2, 6 and 10 ns, 0 at 14, 18 and 22 ns, then 1, 0, 1 and 0 at 26, 30, 34 and 38 ns,
* toggles in both clock phases between them, and is opposite to q at every falling edge up to 24 ns
vd d 0 pwl(0 0 1n 0 1.05n {vdd} 2.8n {vdd} 2.85n 0
+ 4.5n 0 4.55n {vdd} 5n {vdd} 5.05n 0 5.5n 0 5.55n {vdd}
+ 6.6n {vdd} 6.65n 0 7.2n 0 7.25n {vdd} 7.6n {vdd} 7.65n 0
+ 8.6n 0 8.65n {vdd} 9n {vdd} 9.05n 0 9.4n 0 9.45n {vdd} 10.8n {vdd} 10.85n 0
+ 14.8n 0 14.85n {vdd} 16.5n {vdd} 16.55n 0 17n 0 17.05n {vdd} 17.5n {vdd} 17.55n 0
+ 18.6n 0 18.65n {vdd} 19.2n {vdd} 19.25n 0 19.6n 0 19.65n {vdd}
+ 20.6n {vdd} 20.65n 0 21n 0 21.05n {vdd} 21.4n {vdd} 21.45n 0 22.8n 0 22.85n {vdd}
+ 26.8n {vdd} 26.85n 0 31.5n 0 31.55n {vdd} 35.5n {vdd} 35.55n 0)
xdut d clk q vdd vss ku_dicedff_x1
cload q 0 5f

.control
* q is judged from the edge where it holds, and after a settling time where it changes,
* at 0.3 pF and ss a rising q takes 2.6 ns to come within 10 % of the rail
compose loads values 5f 0.3p
compose settles values 1n 3.5n
set labels = ( "rising edge at 2 ns takes d 1, q holds as d falls with clk 1 and toggles with clk 0" "rising edge at 6 ns with d 1, q holds 1 as d toggles with clk 1" "falling edge at 8 ns with d 0, q holds 1 as d toggles with clk 0" "rising edge at 10 ns with d 1, q holds 1 as d falls with clk 1" "falling edge at 12 ns with d 0, q holds 1 with clk 0" "rising edge at 14 ns takes d 0, q holds as d rises with clk 1 and toggles with clk 0" "rising edge at 18 ns with d 0, q holds 0 as d toggles with clk 1" "falling edge at 20 ns with d 1, q holds 0 as d toggles with clk 0" "rising edge at 22 ns with d 0, q holds 0 as d rises with clk 1" "falling edge at 24 ns with d 1, q holds 0 with clk 0" "rising edge at 26 ns takes d 1, q holds for the cycle" "1 ns high phase at 30 ns takes d 0, q holds as d rises with clk 0" "1 ns high phase at 34 ns takes d 1, q holds as d falls with clk 0" "rising edge at 38 ns takes d 0, q holds for the cycle" )
compose start values 2n 6n 8n 10n 12n 14n 18n 20n 22n 24n 26n 30n 34n 38n
compose settled values 1 0 0 0 0 1 0 0 0 0 1 1 1 1
compose stop values 6n 8n 10n 12n 14n 18n 20n 22n 24n 26n 30n 34n 38n 42n
compose want values 1 1 1 1 1 0 0 0 0 0 1 0 1 0
foreach case 1 2
  let load = loads[$case - 1]
  let settle = settles[$case - 1]
  let femto = load * 1e15
  alter cload $&load
  * from 0 V on every node: a DICE in hold has several operating points, and gmin stepping fails on the schematic
  tran 5p 42n 0 5p uic
  let rail = v(vdd)[0]
  let half = rail / 2
  let index = 0
  while index < length(want)
    let from = start[index] + settled[index] * settle
    let to = stop[index]
    let level = want[index] * rail
    meas tran low min v(q) from=$&from to=$&to
    meas tran high max v(q) from=$&from to=$&to
    let label = index + 1
    if low > level - 0.1 * rail & high < level + 0.1 * rail
      echo "PASS ku_dicedff_x1 $&femto fF on q, $labels[$&label]"
    else
      echo "FAIL ku_dicedff_x1 $&femto fF on q, $labels[$&label] measured from $&low to $&high V"
    end
    let index = index + 1
  end
  if $case = 1
    meas tran clk_q_fall trig v(clk) val=$&half rise=1 td=13.9n targ v(q) val=$&half fall=1 td=13.9n
    meas tran clk_q_rise trig v(clk) val=$&half rise=1 td=25.9n targ v(q) val=$&half rise=1 td=25.9n
    let clk_q_rise_ps = clk_q_rise * 1e12
    let clk_q_fall_ps = clk_q_fall * 1e12
    echo clk_q_rise_ps = $&clk_q_rise_ps
    echo clk_q_fall_ps = $&clk_q_fall_ps
  end
end
quit
.endc
.end
