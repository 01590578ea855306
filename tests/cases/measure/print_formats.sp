* ngspice's meas and echo prints for tests/test_measure_ngspice.py: known values, failed measures and what follows them
vvalid valid 0 pwl(0 0 10n 0 11n 1.2 20n 1.2 21n 0)
vvdd vdd 0 1.2
iload vdd 0 pwl(0 0 5n 0 5.001n 1m 10n 1m 10.001n 0)
.tran 0.1n 30n
.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
meas tran t_rise when v(valid)=$&half rise=1
meas tran t_fall when v(valid)=$&half fall=1
meas tran t_never when v(valid)=$&half rise=2
meas tran v_max max v(valid) from=1n to=25n
meas tran t_high trig v(valid) val=0.6 rise=1 targ v(valid) val=0.6 fall=1
meas tran q_load integ i(vvdd) from=0 to=20n
* t_never was never made: the let fails, and so does the measure that uses it
let later = t_never + 1e-9
meas tran v_later find v(valid) at=$&later
let rise_ns = t_rise * 1e9
echo "rise_ns = $&rise_ns"
let tiny = 1.23e-20
echo "tiny = $&tiny"
let big = 1234567
echo "big = $&big"
let small = -0.000123
echo "small = $&small"
let huge = 1e300 * 1e300
echo "huge = $&huge"
let nothing = huge - huge
echo "nothing = $&nothing"
echo "later_ns = $&later"
.endc
.end
