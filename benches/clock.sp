test deck
.param vdd=1.8
Vdd vdd 0 {vdd}
R1 vdd 0 1k
.tran 1n 10n
.control
run
meas tran x avg i(Vdd)
echo "foo = 1"
.endc
.end
