* COBLIN supply current with the controller on kit cells

.param port_amp=2m cport=20.5p gain_hi=1 att_ovr=0 att_code=0 t_start=0.53u
.include benches/pins.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include build/ctrl/coblin_ctrl.spice

.option method=gear reltol=1e-4
.save i(vdd)

.control
set num_threads=1

* average 32 clocks after 3 us from the reset operating point
tran 2n 5.05u
meas tran idd avg i(vdd) from=3u to=5u
let idd_ma = -1e3 * idd
echo "idd_ma = $&idd_ma"
rusage time
.endc
.end
