* Tub junctions of the drawn RX core, hand-written at the drawn areas and perimeters
* (layout/rx_core.tcl prints them). Magic's SKY130 extraction gives no pw2dn or ps2dn for a
* deep n-well tub, so rx_core brings every tub and body out as a port and the level above places
* the junctions here, for the schematic and the extracted view alike. The stand-in copy
* (build/standin/rx_core_tubs.spice) renames the two kit junctions, as for the other cells.
* body: the device's p-well inside its tub (pw2dn, anode on the body)
* sub: the substrate under the tub (ps2dn, anode on the substrate pin)
.subckt rx_core_tubs tub1 tub2 tub_shunt body1 body2 body_shunt
+ sub1 sub2 sub_shunt

* STACK TUBS: 48.32 x 59.29 um deep n-well each, the p-well 2.06 um in from its edge
XDbody1 body1 tub1 sky130_fd_pr__model__parasitic__diode_pw2dn area=2647.5 perim=207.0
XDsubstrate1 sub1 tub1 sky130_fd_pr__model__parasitic__diode_ps2dn area=2864.9 perim=215.2
XDbody2 body2 tub2 sky130_fd_pr__model__parasitic__diode_pw2dn area=2647.5 perim=207.0
XDsubstrate2 sub2 tub2 sky130_fd_pr__model__parasitic__diode_ps2dn area=2864.9 perim=215.2

* SHUNT TUB: 34.1 x 30.5 um for the 0.77 mm device (2 x 3 rows x 17 x 7.5 um), estimated from
* the drawn rows until the redrawn core prints its own
XDbody_shunt body_shunt tub_shunt sky130_fd_pr__model__parasitic__diode_pw2dn area=911.9 perim=121.0
XDsubstrate_shunt sub_shunt tub_shunt sky130_fd_pr__model__parasitic__diode_ps2dn area=1040.7 perim=129.2
.ends
