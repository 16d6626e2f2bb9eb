* COBLIN supply current with the controller on kit cells

.param port_amp=2m cport=20.5p gain_hi=1 att_ovr=0 att_code=0 t_start=3.03u
.include benches/pins.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include build/ctrl/coblin_ctrl.spice

* Loosen the step control, because the kit's MOS models make every time point costly, and let
* the controller's XSPICE bridges keep the usual truncation tolerance.
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 xtrtol=7
.save i(vdd)

.control
set num_threads=1

* average 32 clocks, one microsecond after reset release
tran 10n 6.05u

* print the average only if the run reached the end of its window
let last = time[length(time) - 1]
if last ge 6e-6
  meas tran idd avg i(vdd) from=4.0u to=6.0u
  let idd_ma = -1e3 * idd
  echo "idd_ma = $&idd_ma"
else
  echo "supply: the run stopped at $&last s, before the averaging window ended"
end
rusage time
.endc
.end
