Mikstak TX input 1 dB compression, stepped power until the gain falls 1 dB
* Settled by a doubled run: each step's gain moves less than 0.05 dB from 50-period to
* 100-period steps, and the compression point less than 0.2 dBm; mid stays at its
* operating point.
.param f0=915e6 periods=50 pstart=8 pcoarse=4 ncoarse=2 pfine=1
.include ip/mikstak.spice
.include benches/include/switch.spice
.include benches/include/held.spice
.include benches/include/substrate.spice

* STEPPED TONE INTO TX
* Available power of step k in dBm: 8 and 12 dBm far below compression, then 1 dB steps
* from 16 dBm, so 18 dBm is a step of its own. Steps change at zero crossings.
bpower p_avail 0 v = pstart + pcoarse*min(floor(time*f0/periods), ncoarse)
+ + pfine*max(floor(time*f0/periods) - ncoarse, 0)
bsource tx_drive 0 v = sqrt(0.4*10^(v(p_avail)/10)) * sin(2*pi*f0*time)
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

* The sweep's bound is 12 steps, 8 to 25 dBm. At 26 dBm the 2.52 mm TX series device's
* tub reaches below ground on the negative peaks at ss_cold, its junction to the
* substrate conducts, and the transient stops with too small a timestep.
foreach network 0 1
  alterparam subnet=$network
  reset
  * saved again each run, as the bound's delete all drops every save
  save ant p_avail
  * sized on the stand-in (p1db12, 2026-12-24 08:06 UTC): 40645 points at ss_cold
  * (network 1), 73.53 ns reached in 4064 at ff_hot (network 1)
  set bound_bench = p1db
  set bound_points = 40645
  set bound_reached = 7.353e-8
  set bound_tran = ( 20p 655.7n 0 20p )
  source benches/include/bound.ngs
  wrdata p1db_{$network}.txt p_avail v(ant)
end
.endc
.end
