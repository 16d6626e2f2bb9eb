* COBLIN supply current, logic on kit cells

.param port_amp=2m gain_hi=1 att_ovr=0 att_code=0 t_start=3u t_ramp=1u
.include benches/pins.inc
.include benches/transient.inc
.include cells/lna.sp
.include cells/mod.sp
.include cells/coblin.sp
.include rtl/coblin_ctrl.sp
.save i(vdd) v(bs) v(clk) v(rst_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Average 32 clocks, one microsecond after reset release. The controller runs in d_cosim here,
* and the post script adds the current of its kit-cell netlist, run on its own with this bitstream.
tran 10n 6.05u
let last = time[length(time) - 1]
if last ge 6e-6
  meas tran idd avg i(vdd) from=4.0u to=6.0u
  let idd_analog_ma = -1e3 * idd
  echo "idd_analog_ma = $&idd_analog_ma"
  let bs = v(bs)
  let clk = v(clk)
  let rstn = v(rst_n)
  wrdata wave.txt bs clk rstn
else
  echo "supply: the run stopped at $&last s, before the averaging window ended"
end
rusage all
.endc
.end
