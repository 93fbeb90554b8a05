Mikstak on-resistance of the TX series device (1.5 mm), per mm of width
.include ip/mikstak.spice


* ON, SOURCE AND DRAIN AT MID-SUPPLY, AS IN THE SWITCH
xarm a b gate vddh 0 0 tx_series_arm
vvddh vddh 0 {vdd}
vgate gate 0 {vdd}
va a 0 dc {vdd/2} ac 1
vb b 0 dc {vdd/2}

.control
op
ac lin 1 915e6 915e6
let z = -1/i(va)
let r = real(z)
if r le 0
  echo "error: ron: no on-resistance measured"
  quit 1
end
echo "ron_ohm = $&r"
let ron_ohm_mm = r*1.5
echo "ron_ohm_mm = $&ron_ohm_mm"
.endc
.end
