Mikstak RX core alone: the series stack's on-resistance at 915 MHz, receive
* The drawn core as the sign-off simulates it (its extracted netlist), the shifter driven
* from the logic level, a and b held at mid-supply by sources: b is the AC ground, so the
* impedance into a is the stack's two devices with their gate, body and tub networks.
* Tubs and bodies are left on their own resistors: their junctions sit in the level above.
xcore a b rx g_series g_shunt mid vddh vddl 0 rx_on tub1 tub2 tub_shunt
+ body1 body2 body_shunt rx_core
vvddh vddh 0 {vdd}
vvddl vddl 0 {vlogic}
vrx_on rx_on 0 {vlogic}
vmid mid 0 {vdd/2}
va a 0 dc {vdd/2} ac 1
vb b 0 dc {vdd/2}
* the RX pad into its 50 ohm load
rrx rx 0 50

.control
op
* the series gate at VDDH and the shunt's at 0, or the state is wrong
let gon = v(g_series) - 0.9*v(vddh)
let goff = v(g_shunt) - 0.1*v(vddh)
if gon lt 0 or goff gt 0
  echo "error: core_ron: the shifter is not in the receive state"
  quit 1
end
ac lin 1 915e6 915e6
let z = -1/i(va)
let r = real(z)
if r le 0
  echo "error: core_ron: no on-resistance measured"
  quit 1
end
echo "ron_ohm = $&r"
.endc
.end
