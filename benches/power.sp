Mikstak supply power in transmit and receive, sequencer clocked at 32 MHz
.include ip/mikstak.spice
.param txen=1

* THE WHOLE IP, SEQUENCER AS KIT TRANSISTORS
xdut tx rx ant txen pd clk vddh vddl 0 mikstak
vvddh vddh 0 {vdd}
vvddl vddl 0 {vlogic}
* 32 MHz: the post averages whole periods of 31.25 ns, so a new period goes there too
vclk clk_drive 0 pulse(0 {vlogic} 7n 1n 1n 14.625n 31.25n)
rclk clk_drive clk 50
vtxen txen_drive 0 {txen*vlogic}
rtxen txen_drive txen 50
vpd pd 0 0
.include build/seq/nodeset.spice

* PORTS TERMINATED, NO TONE
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

.control
set wr_singlescale
set wr_vecnames
foreach state 1 0
  alterparam txen=$state
  reset
  op
  let arm = v(xdut.xswitch.g_txs) - v(xdut.xswitch.g_rxs)
  if abs(arm/v(vddh) - 2*$state + 1) gt 0.1
    echo "error: power: operating point is not steady state txen $state"
    quit 1
  end
  * sized on the stand-in (bounds_power_*): 1566 points in each state at every corner,
  * 14.25 ns reached in 156
  set bound_bench = power
  set bound_points = 1566
  set bound_reached = 1.425e-8
  set bound_tran = ( 0.1n 0.15u 0 0.1n )
  source benches/include/bound.ngs
  wrdata power_{$state}.txt v(vddh) i(vvddh) v(vddl) i(vvddl)
end
.endc
.end
