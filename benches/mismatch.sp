Mikstak drain-to-gate swing across the RX stack at 18 dBm, one mismatch sample
* Settled by a doubled run: the spread from 300 to 400 ns moves less than 0.02 against
* 700 to 800 ns; mid starts and stays at its operating point.
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice

* 18 DBM TONE INTO TX
vsource tx_drive 0 dc 0 sin(0 5.024 915e6)
rsource tx_drive tx 50
rant ant 0 50
rrx rx 0 50

* A looser reltol leaves charge error on the floated gates, bodies and tubs.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
op
source benches/include/state.ngs
save xdut.ant_i xdut.xrx_core.xseries_n1 xdut.xrx_core.xseries_gate1 xdut.xrx_core.xseries_gate2
tran 20p 400n 0 20p
let stopped = time[length(time) - 1]
if stopped lt 399.9e-9
  echo "error: mismatch: transient stopped at $&stopped s"
  quit 1
end
let dg_1 = v(xdut.ant_i) - v(xdut.xrx_core.xseries_gate1)
let dg_2 = v(xdut.xrx_core.xseries_n1) - v(xdut.xrx_core.xseries_gate2)
wrdata mismatch.txt dg_1 dg_2
.endc
.end
