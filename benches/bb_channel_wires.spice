* bb_channel with the top's wires, for the testbenches
* The leaves as cells/bb_channel.spice connects them, with the drawn top's own wires as lumped elements, so that the
* stab testbench can break each loop across a wire while every testbench simulates the extracted leaves.
* Resistances are those that layout/bb_channel.py prints for its wires and cuts at typical sheet resistance.
* Capacitances are each net's total in `signoff extract signoff/channel.toml bb_channel` less the totals of the same
* net in the core's and the network's own extractions (python -m layout.wiring), run on the top of commit 055dfe5.
.subckt bb_channel inp inm outp outm t0 t1 atest vdd vss
Xcore ip im core_op core_om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss bb_ota
Xnetwork inp inm ip im outp outm t0 t1 vss bb_network
Xvref vref vdd vss bb_vref
Xdecoder t0 t1 sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vdd vss bb_testdec
Xbus sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd vss bb_testbus

* CMFB straps, across which the stab testbench breaks each stage's CM loop
Rstrap_1 feed1 g6_1 64.9
Rstrap_2 feed2 g6_2 37.7

* outputs from the core to the network, across which the stab testbench breaks the differential and outer CM loops
Rwire_op core_op outp 67.1
Rwire_om core_om outm 67.1
Cwire_op outp vss 7.6f
Cwire_om outm vss 6.7f
Cwire_ip ip vss 4.2f
Cwire_im im vss 3.1f
.ends bb_channel
