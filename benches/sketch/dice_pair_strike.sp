dice latch pair strike

.lib cornerMOSlv.lib mos_tt
.temp 25

.param vdd=1.2 stored=1 qa=0 qb=0 qc=0 qd=0
.param strike=0.5n rise=0.1p fall=3p
.param up={2*stored-1}

vdd vdd 0 {vdd}

xpa sa sd vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xna sa sb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpb sb sa vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xnb sb sc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpc sc sb vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xnc sc sd 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpd sd sc vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xnd sd sa 0 0 sg13_lv_nmos w=0.5u l=0.13u

ca sa 0 2f
cb sb 0 2f
cc sc 0 2f
cd sd 0 2f

* positive current leaves the node, so a node at 1 loses charge
ia sa ha exp(0 {up*qa*1f/(fall-rise)} {strike} {rise} {strike} {fall})
ib sb hb exp(0 {-up*qb*1f/(fall-rise)} {strike} {rise} {strike} {fall})
ic sc hc exp(0 {up*qc*1f/(fall-rise)} {strike} {rise} {strike} {fall})
id sd hd exp(0 {-up*qd*1f/(fall-rise)} {strike} {rise} {strike} {fall})
vha ha 0 0
vhb hb 0 0
vhc hc 0 0
vhd hd 0 0

* exp sources set no breakpoints, this one restarts the step at the strike
vmark mark 0 pulse(0 1 {strike} {rise} {rise} 1n)
rmark mark 0 1k

.ic v(sa)={stored*vdd} v(sb)={(1-stored)*vdd} v(sc)={stored*vdd} v(sd)={(1-stored)*vdd}

.control
* ngspice sets two openmp threads itself, whatever OMP_NUM_THREADS says
set num_threads = 1

* case from ngspice -D name=value, charges in fC
if $?stored = 0
  set stored = 1
end
if $?qa = 0
  set qa = 0
end
if $?qb = 0
  set qb = 0
end
if $?qc = 0
  set qc = 0
end
if $?qd = 0
  set qd = 0
end
alterparam stored = $stored
alterparam qa = $qa
alterparam qb = $qb
alterparam qc = $qc
alterparam qd = $qd
reset

tran 1p 2n 0 1p
rusage time

meas tran qa_out integ i(vha) from=0 to=2n
meas tran qb_out integ i(vhb) from=0 to=2n
meas tran qc_out integ i(vhc) from=0 to=2n
meas tran qd_out integ i(vhd) from=0 to=2n
meas tran sa_before find v(sa) at=0.499n
meas tran sb_before find v(sb) at=0.499n
meas tran sc_before find v(sc) at=0.499n
meas tran sd_before find v(sd) at=0.499n
meas tran sa_after find v(sa) at=1.5n
meas tran sb_after find v(sb) at=1.5n
meas tran sc_after find v(sc) at=1.5n
meas tran sd_after find v(sd) at=1.5n

echo result stored $stored request $qa $qb $qc $qd
echo result delivered $&qa_out $&qb_out $&qc_out $&qd_out
echo result before $&sa_before $&sb_before $&sc_before $&sd_before
echo result after $&sa_after $&sb_after $&sc_after $&sd_after
.endc

.end
