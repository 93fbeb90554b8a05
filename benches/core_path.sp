Mikstak RX core alone: the RX path's and the shunt branch's resistance at 915 MHz
* The drawn core as its configuration extracts it, with wire resistance. Tubs and bodies are
* left on their own resistors, since their junctions sit in the level above.
* Receive (xreceive): the RX pad is the AC ground, so the real part of the impedance into a is
* the stack, the blocking capacitor and their wiring; the off shunt and R_SD load b by kilohms.
* Stack (xstack): b is held as well, so the impedance into a is the stack and its wiring alone.
* Transmit (xsend): the pad is left open and a is held, so the impedance into b is the shunt
* branch down to vss through the return capacitor, beside the off stack's few hundred ohms of
* reactance.
vvddh vddh 0 {vdd}
vvddl vddl 0 {vlogic}
vmid mid 0 {vdd/2}

* RECEIVE
xreceive a_r b_r rx_r gs_r gsh_r mid vddh vddl 0 on_r t1_r t2_r ts_r
+ b1_r b2_r bs_r rx_core
von_r on_r 0 {vlogic}
va_r a_r 0 dc {vdd/2} ac 1
vrx_r rx_r 0 0

* STACK
xstack a_s b_s rx_s gs_s gsh_s mid vddh vddl 0 on_s t1_s t2_s ts_s
+ b1_s b2_s bs_s rx_core
von_s on_s 0 {vlogic}
va_s a_s 0 dc {vdd/2} ac 1
vb_s b_s 0 dc {vdd/2}
rrx_s rx_s 0 1meg

* TRANSMIT
xsend a_t b_t rx_t gs_t gsh_t mid vddh vddl 0 on_t t1_t t2_t ts_t
+ b1_t b2_t bs_t rx_core
von_t on_t 0 0
va_t a_t 0 dc {vdd/2}
vb_t b_t 0 dc {vdd/2} ac 1
rrx_t rx_t 0 1meg

.control
op
* each core's gates in its state, or the figures mean nothing
let receive = v(gs_r) gt 0.9*v(vddh) and v(gsh_r) lt 0.1*v(vddh)
let stack = v(gs_s) gt 0.9*v(vddh) and v(gsh_s) lt 0.1*v(vddh)
let send = v(gs_t) lt 0.1*v(vddh) and v(gsh_t) gt 0.9*v(vddh)
if not (receive and stack and send)
  echo "error: core_path: the shifters are not in the receive, receive and transmit states"
  quit 1
end
ac lin 1 915e6 915e6
let path = real(-1/i(va_r))
let stack_r = real(-1/i(va_s))
let shunt = real(-1/i(vb_t))
if path le 0 or stack_r le 0 or shunt le 0
  echo "error: core_path: no resistance measured"
  quit 1
end
echo "path_r_ohm = $&path"
echo "stack_r_ohm = $&stack_r"
echo "shunt_r_ohm = $&shunt"
.endc
.end
