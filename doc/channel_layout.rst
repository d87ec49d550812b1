Channel layout
==============

The channel is drawn as five leaf blocks and a top that places them. Each
block has its own short script under ``layout/``, which writes
``build/gds/CELL.gds`` (never committed), and its own sign-off
configuration, which holds DRC, LVS and one row on the block alone.
``make layout`` draws them all, the top last.

.. image:: bb_channel_layout.png

The picture is generated from the top's GDS by ``layout/picture.py`` (``make
picture``, here on commit 055dfe5) and is committed with its generator. The
top's own wires are Metal4 (teal) and Metal5 (red); the large Metal5 squares
are the plates of the network's MIM capacitors.

Blocks
------

=============  =====================  ===================  ==============  =====================
Block          Script                 Size (um)            Area (um2)      Configuration
=============  =====================  ===================  ==============  =====================
bb_ota         ``layout/bb_ota.py``   64.33 by 60.92       3919            ``signoff/core.toml``
bb_network     ``bb_network.py``      186.30 by 113.70     21182           ``signoff/network.toml``
bb_vref        ``bb_vref.py``         7.98 by 81.65        652             ``signoff/vref.toml``
bb_testbus     ``bb_testbus.py``      10.54 by 27.20       287             ``signoff/testbus.toml``
bb_testdec     ``bb_testdec.py``      16.32 by 5.39        88              ``signoff/testdec.toml``
bb_channel     ``bb_channel.py``      196.40 by 218.00     42815           ``signoff/channel.toml``
=============  =====================  ===================  ==============  =====================

The areas are those that each configuration's LVS reports in the CI run of
commit 7ee3d94, the first with the input capacitors drawn. The page "Core
layout" describes the core's floorplan and routing.

The network
~~~~~~~~~~~

``bb_network`` holds Rin, Rf, Cf, the input capacitors Cin, the output loads
and the test-pin pull-downs, drawn from the kit's PCells one at a time. The
six rppd units of Rin and Rf stand side by side in the middle of the cell,
all with one orientation, in the order::

    dummy  Rf_p1  Rf_m2  Rin_p  Rin_m  Rf_p2  Rf_m1  dummy

On each side Rin sits exactly midway between its two Rf units, so a linear
gradient along the row moves Rin and the series Rf alike and the gain ratio
Rf/Rin holds by construction. The two sides' centroids lie one pitch (2 um)
apart. With three units a side they cannot share one point, and the
remaining side-to-side error is the gradient over 2 um. The dummy at each
end gives the outer units the same neighbour as the inner ones; both are in
the schematic with their ends and substrate on vss, so LVS drops them as
shorted dummies.

The six cap_cmim stand as three mirrored pairs on either side of the
resistor row: Cload_m below Cf_p on the left, because both hold outm, and
Cload_p below Cf_m on the right. Cin_p (45 um square, ip to vss) stands on
Cload_m at the left edge of the cell, beside Cf_p, and Cin_m likewise on
Cload_p at the right edge, beside Cf_m. The MIMs of Cin and Cload are 1.2 um
apart, so their grounded Metal5 bottom plates meet and are joined on Metal5;
Cin's plate also drops to the ptap1 ring along the cell's outer edge. Cin's
top plate joins Cf's, the summing node, through a TopMetal1 bridge across
the 2.4 um between the two MIMs. The right half is drawn as the mirror image
of the left, so the two outputs and the two summing nodes see the same
wiring, and Cin_p and Cin_m are matched as the other pairs are: one PCell,
mirrored places, the same neighbours and the same connections. A ptap1 ring
ties the substrate all round. The rhigh pull-downs lie under the grounded
Cload plates. Cin and Cf side by side are wider than Cload, so Cload and Cf
keep their inner edges 5.3 um from the resistor row and the cell is 27.8 um
wider and 6.5 um taller than before Cin; the resistor row, its order and its
connections are unchanged. The script reads the sizes of Cload, Cf and Cin
from ``cells/bb_network.spice``, each pair square and equal, so a design
patch that changes a capacitor is drawn again without an edit of the script.
A first version placed Cf a fixed distance above Cload. With the 60 um load
of ``sweeps/attempts/landed.patch`` the cell kept the array's height, Cf
ended 6 um lower, and the via stack that takes Cf's bottom plate to the
output track fell outside the plate, which the kit's DRC reported as M5.c1.
Cf now keeps to the cell's top edge, under the tracks that its plates reach.
With Cin drawn, the 60 and 74 um loads of the design patches pass DRC, LVS
and the network's rows in ``signoff run signoff/network.toml --only
drc,lvs,spec`` on copies of commit 055dfe5 with each patch applied (cells of
186.30 by 107.70 and 186.30 by 121.70 um), and the 66 um load in the whole
``signoff run signoff/network.toml`` on that commit, where the network's
rows read a ratio of 1.99999 at tt, slow and fast and a pole of 1.000, 0.831
and 1.220 MHz (extracted layout).

The divider, the test bus and the decoder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bb_vref`` splits each 80 kOhm unit into two series segments of 78.51 um,
drawn in the order dummy, top, bottom, bottom, top, dummy, so both units
share the centre of the row. The segment length keeps the unit's value with
the extra contact heads: 80.017 kOhm against 80.019 kOhm for the single
157.3 um unit at tt (schematic, a one-off ngspice run of the kit's rppd
model made while the divider was drawn, not kept as a record). The divider's
own row, ``vref_error`` in ``signoff/vref.toml``, checks the ratio on the
extracted layout at every corner.

``bb_testbus`` places its six transistors and the isolation resistor from
the kit's PCells, one column of nmos under pmos for each of vref, cm1 and
cm2, the cm1 and cm2 columns drawn alike, with the bus node a single Metal2
bar across them.

``bb_testdec`` places the six kit cells of ``build/cells/bb_testdec.spice``,
the netlist that the testbenches simulate, in one row and wires them on
Metal2 and Metal3. LVS compares the layout with that netlist. The OpenROAD
flow keeps its routing and slack rows, but its routed GDS is not the layout:
its die is 120 by 120 um for the stock power grid, and its synthesis is not
the testbenches' netlist.

The top
-------

``layout/bb_channel.py`` places the leaves' GDS and draws the top's wires,
horizontal runs on Metal4 and vertical ones on Metal5, with a via at every
bend. It checks every wire it draws against every other net's wire and
against the leaves' own Metal4 and Metal5, and stops where two come within
0.4 um.

- The network spans the bottom. The core stands over its middle, mirrored
  left to right, so that each output spine lies above the network's output
  pin of the same side. Both outputs run down to the network on paths of
  59.7 and 59.6 um (67.1 Ohm each, as ``make layout`` prints them on commit
  055dfe5), and up to their pins on the top edge. The test bus, the decoder
  and the divider keep their places against the core's centre line and the
  network's top edge, so the core's wires to them, the outputs and the straps
  keep their lengths whatever the network's size, and the trunks keep theirs
  against the network's right edge.
- The core's inputs reach the network's ip and im pins, which stand 2 um
  apart in the middle of the resistor row. The two input wires cross once
  there, one on Metal4 over the other's Metal5, on tracks 1 um apart in the
  channel between the network and the core. No other net crosses them.
- The CMFB straps of both stages (feed1 to g6_1 and feed2 to g6_2) are
  drawn in the top over the core.
- The test bus, the decoder and the divider stand to the right of the
  core's CM and reference spines. The supplies, t0 and t1 run in trunks at
  the right edge.

Every port is labelled on its pin's metal in the top cell. The pins, with
the centres of their shapes, as the top's GDS of ``make layout`` on commit
055dfe5 labels them:

======  ==========  ================  =========================
Pin     Layer       Centre (um)       Edge
======  ==========  ================  =========================
inp     Metal4      92.15, 1.00       bottom
inm     Metal4      94.15, 1.00       bottom
t0      Metal4      74.15, 1.00       bottom
t1      Metal4      112.15, 1.00      bottom
vss     Metal5      191.80, 1.00      bottom, 2 um wide
vdd     Metal5      194.40, 1.00      bottom, 2 um wide
atest   Metal4      195.40, 154.70    right
outm    Metal5      63.53, 217.00     top
outp    Metal5      123.73, 217.00    top
======  ==========  ================  =========================

``build/lef/bb_channel.lef``, written by the same script, is the abstract for
an integrator: the cell's size, each pin on its metal, and an obstruction
over the whole cell on Metal1 to TopMetal1 but for the pins themselves.
signoff's lef check judges it in every ``signoff run signoff/channel.toml``.

The testbenches' wires
----------------------

``cells/bb_channel.spice`` is the top's netlist: the five leaves and no
ideal element, so that LVS compares it with the drawn top. The testbenches
of ``signoff/baseband.toml`` include ``benches/bb_channel_wires.spice``
instead, which connects the same leaves, extracted, through the top's own
wires as lumped elements, so the stab testbench can still break each loop
across a wire. ``tests/test_channel_top.py`` checks that the two netlists
are the same circuit once the wire resistors are shorted.

=========================  ============  ===========================================
Element                    Value         From
=========================  ============  ===========================================
Rstrap_1 (feed1 to g6_1)   64.9 Ohm      the drawn strap and its six cuts
Rstrap_2 (feed2 to g6_2)   37.7 Ohm      the drawn strap and its four cuts
Rwire_op, Rwire_om         67.1 Ohm      each output from its spine to the network
Cwire_op, Cwire_om         7.6, 6.7 fF   top extraction less the leaves' own
Cwire_ip, Cwire_im         4.2, 3.1 fF   top extraction less the leaves' own
=========================  ============  ===========================================

The resistances are those that the top script prints, at the kit's typical
88 mOhm per square on Metal4 and Metal5 and 9 Ohm a cut. Single cuts
dominate them. The capacitances are each net's total in ``signoff extract
signoff/channel.toml bb_channel`` less the totals of the same net in the
core's and the network's own extractions (``python -m layout.wiring``),
on the top of commit 055dfe5, the first with the input capacitors drawn:
outp 100.1 less 55.3 and 37.2 fF, outm 103.0 less 59.7 and 36.6 fF, ip 82.4
less 57.4 and 20.9 fF, im 82.0 less 57.6 and 21.3 fF. Against the top of
commit f2f3394, only Cwire_im moved, from 3.2 to 3.1 fF, and the four
resistances are unchanged, because the wider network moves the core and its
wires as one.

Sign-off of the top
-------------------

``signoff/channel.toml`` lists bb_channel alone, because its layout holds
the leaves. It runs DRC, LVS, the extraction and the lef check, and the
specification's gain, bandwidth, noise, CM error and function rows with
the same limits at tt, slow and fast on the whole extracted channel, so the
drawn wires are signed off at every corner. Stability stays in
``signoff/baseband.toml``, because the drawn top has no break points.

=====================  ==============  ========  ========  ========
Row                    Limit           tt        slow      fast
=====================  ==============  ========  ========  ========
gain (dB)              4.0 to 6.5      5.576     4.565     5.452
bandwidth (MHz)        0.6 to 1.6      0.994     0.813     1.203
noise (nV/rtHz)        100 max         59.63     77.22     63.51
CM error (%)           4 max           0.103     0.039     0.197
function (dB)          4.0 to 6.5      5.532     4.776     5.419
=====================  ==============  ========  ========  ========

The figures are from the whole ``signoff run signoff/channel.toml`` in the CI
run of commit 7ee3d94, which passed DRC, LVS (the whole channel against
``cells/bb_channel.spice`` and the leaves' netlists), the extraction and the
lef check: extracted layout, not the schematic. Against the CI run of commit
46170a9, before Cin, the gain at 10 kHz is unchanged, the bandwidth moved
from 1.007, 0.703 and 1.243 MHz to the figures above, and the slow function
row rose from 4.741 to 4.776 dB. In the same CI run the rows agree with
those of ``signoff/baseband.toml`` on the leaves and the lumped wires to
within 0.001 dB of gain, 0.1% of bandwidth and 0.003 nV/rtHz of noise, so
the wrapper's wires stand for the drawn ones. Before the passives, the
divider, the test bus and the decoder were drawn, the same rows gave 5.576,
4.565 and 5.452 dB and 1.007, 0.704 and 1.244 MHz with the core alone
extracted (CI run of commit 90fe93b).