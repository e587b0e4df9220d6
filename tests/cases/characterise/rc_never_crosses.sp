* rc charge
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran mid when v(out)=2 rise=1
echo "KU mid $&mid"
quit
.endc
.end
