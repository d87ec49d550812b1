Core layout
===========

The amplifier core ``bb_ota`` is drawn from sg13g2_stdcell cells by
``layout/bb_ota.py``. The script reads the instance lists of
``cells/bb_stage1.spice`` and ``cells/bb_stage2.spice`` and the stage
instances of ``cells/bb_ota.spice``, so a change of counts in the schematic
is drawn again by ``make layout`` without an edit of the script. It writes
``build/gds/bb_ota.gds``, which is never committed.

.. image:: bb_ota_layout.png

The picture is generated from that GDS by ``layout/picture.py``
(``make picture``) and is committed with its generator.

Floorplan
---------

Kit cells are placed in abutted rows of 3.78 um, every other row flipped so
that neighbouring rows share a supply rail. The kit cells carry their
substrate and well ties in their rails, so no tap cell is placed. Short rows
are filled to the common width with sg13g2_fill_2 and sg13g2_fill_1.

========  =========  ===============================================  ===============
Rows      Stage      Contents                                         Instances
========  =========  ===============================================  ===============
1 to 4    stage 1    I1 and I1', interdigitated instance by instance  18, 18, 16, 16
5 to 8    stage 1    I6 and I6', interdigitated instance by instance  18, 18, 16, 16
9, 10     stage 2    I1 and I1', interdigitated instance by instance  12, 10
11        stage 1    5 pairs of I2 and I2' interdigitated, then       23
                     three I3, two I4, one I5 and seven I7
12, 13,   stage 2    10 pairs of I2 and I2' interdigitated, then      23, 23, 8
14                   four each of I3, I4 and I5 and 22 I7
15, 16    stage 2    I6 and I6', interdigitated instance by instance  12, 10
========  =========  ===============================================  ===============

The 30 pairs of each stage-1 position fill four rows of eight, eight, seven
and seven pairs, and the nine pairs of each stage-2 position two rows of five
and four, each with a dummy at either end. ``make layout`` places 257
kit-cell instances in rows 51.84 um wide, 60.48 um high in all, and
``signoff run signoff/core.toml`` reports an area of 3919 um\ :sup:`2` for
the drawn core (commit 70e5468).

Rows 1 to 11 hold every pin of the stage-1 outputs o1p and o1m, so those two
nets stay within one block of neighbouring rows.

A matched row holds at most eight pairs. A pair of positions that needs more
is split over several rows, and every other row starts with the second
position, so each pair keeps a common centroid. Each matched row ends in a
dummy inverter on either side (``XDUM_`` in the stage cells, off, with Y on
vss and A on vdd), so every finger of I1, I1', I6 and I6' sees the same
neighbours. The dummies are in the schematic too, and the script stops when a
stage lists more or fewer than two for each of its matched rows.

Routing
-------

Each pin gets a Via1 and a vertical Metal2 strap to the Metal3 track of its
net. The Via1 is placed on the pin's own Metal1 where it comes nearest the
track, which for the inv_4 output is the end of a comb finger rather than the
pin rectangle. A row has six tracks, at 0.5, 0.98, 1.46, 2.32, 2.8 and
3.28 um from its lower rail (mirrored in a flipped row).

The script splits the matched nets into two halves of the differential
circuit: partners go to opposite halves, and each inverter of a matched pair
keeps its input and output in one half. The halves are ip, o1m and op
against im, o1p and om. In each row the two nets of a pair take tracks far
apart, never neighbours:

- The pair between the stages (o1p and o1m), or the row's only pair, takes
  the outer tracks, the first half next to the lower rail.
- A second pair (ip and im, or op and om) takes the two middle tracks, 0.86
  um apart.
- A net without its partner in the row (g6, cm, feed, vref) takes a free
  middle track first, then the track at 0.98 or 2.8 um.

Because every other row is flipped, two neighbouring rows face each other
with the same outer track. Where both rows hold one net there, the net runs
on a single Metal3 track over the rail between them, and both rows strap to
it, unless a pin of that net comes within a via pitch of a dummy's pin that
is tied to the same rail, whose strap would then meet the net's own. That
case first arose with the 16 rows of this revision, between the second
stage-2 gain row and the stage-1 estimator row, and the net keeps its own
tracks there. A strap shorter than the Metal2 least area grows toward the
middle of its row, never toward a rail, for the same reason. The six rows that carry o1p and o1m therefore need three tracks for o1p
and four for o1m, where a track for each row and net would be twelve. Straps
of one net that land closer than a via pitch on a shared track get one Via2
and a Metal2 bar along the track.

A net on more than one track has a vertical Metal2 spine outside the rows.
The first half runs its spines on the left and the second half on the
right, so no two partners run side by side. A net without a partner goes to
the side nearer its pins. Spines stand 0.96 um apart. The outer tracks stay
0.5 um from the rails, so that a strap to a track keeps the Metal2 space from
a dummy's strap to the rail on either side. The vss rails are joined by a
Metal1 bar on the left and the vdd rails by one on the right.

The CMFB straps (feed1 to g6_1 and feed2 to g6_2) are not drawn in the
core. The top draws them (page "Channel layout"), and the testbenches'
``benches/bb_channel_wires.spice`` holds them as resistors, so the stab
testbench can break each CM loop at nets that the schematic and the
extraction both keep.

Wiring of the stage-1 outputs
-----------------------------

The stage-1 outputs set the non-dominant pole of the differential loop, so
their wiring capacitance is what the extraction costs in DM margin. A
capacitor between o1p and o1m counts twice in the differential half circuit.
The table sums the capacitors of the extracted netlist for each net, from
``signoff extract signoff/core.toml bb_ota`` followed by ``python -m
layout.wiring``.

=======  ==========  ==========================================
Net      Total (fF)  Largest parts (fF)
=======  ==========  ==========================================
o1p      152.5       vdd 55.3, vss 33.4, im 22.2, g6_1 19.3
o1m      150.6       vss 44.1, vdd 42.0, ip 23.6, g6_1 23.4
op       55.3        vss 15.1, vdd 13.2, g6_2 8.2, o1m 7.6
om       59.7        vdd 17.4, o1p 14.1, vss 13.7, g6_2 6.0
ip       57.4        o1m 23.6, im 12.1, vss 10.9, vdd 9.4
im       57.6        o1p 22.2, ip 12.1, vdd 11.9, vss 9.6
g6_1     81.9        o1m 23.4, vss 19.6, o1p 19.3, vdd 19.2
=======  ==========  ==========================================

Partners couple little: 3.6 fF between o1p and o1m, 3.8 fF between op and
om and 12.1 fF between ip and im. The whole core carries 648.3 fF of wiring
(commit 70e5468). The 64-unit stage 1 of the landed cells gave 87.8 and
91.9 fF on o1p and o1m and 366.5 fF in the whole core. An earlier revision of
the cells was also drawn by an earlier layout script, which put partner
tracks side by side and every spine on the left. On those cells it gave
53.1 fF between o1p and o1m and 438.8 fF in the whole core, and the routing
described here gained 3.9 to 5.5 degrees of DM margin.

Most of what is left on o1p and o1m is inside the kit cells. Extracted
alone (``signoff extract signoff/core.toml sg13g2_inv_4``, and the same for
sg13g2_inv_1), the output of an inv_4 carries 1.58 fF (0.62 to vdd, 0.50 to
vss and 0.47 to its own input), the input of an inv_4 1.10 fF and the input
of an inv_1 0.36 fF. Each stage-1 output drives 60 inv_4 outputs, 9 inv_4
inputs of stage 2 and 5 inv_1 inputs of the stage-1 estimator, which comes
to 106.5 fF before any strap is drawn. The straps, tracks and spines add
about 46 fF to o1p and 44 fF to o1m over four rows of each position. Note
that the schematic carries none of the cells' own wiring, so that part of
the gap between schematic and extraction remains whatever the routing.

Ports
-----

Every port is labelled in the top cell, on the metal of its net. The inner
nets o1p and o1m are labelled as well, because the cm and startup
testbenches probe them.

===================================  ==================================
Net                                  Label
===================================  ==================================
ip, im, op, om, g6_1, vref, o1p,     Metal2 text on the net's spine
o1m
cm1, cm2, feed1, feed2, g6_2         Metal3 text on the net's track
vdd, vss                             Metal1 text on the supply bar
===================================  ==================================

Kit rules kept by construction
------------------------------

Two rules of the kit are kept by the way the script draws, with their values
typed once beside the code that uses them.

- LU.b: every N+ area outside a well lies within 20 um of a substrate tie.
  The only N+ areas are those of the kit cells, and the script checks for
  each kit cell that it places that its NMOS active lies within 20 um of the
  tie in its own rail.
- M1.e, M1.f, M2.e, M2.f, M3.e and M3.f: the space beside a wide line. The
  supply bars are 0.6 um wide and stand 0.22 um from the other net's Metal1,
  the M1.e space beside a line wider than 0.3 um over a run above 1 um. The
  Metal2 and Metal3 straps are 0.2 um wide, under the 0.39 um at which the
  wider space of 0.24 um applies. The script checks the track and spine
  pitch against the space that the rules give for their width and length,
  and every pair of Metal2 straps and bars against the Metal2 space. Nothing is drawn
  on Metal4, Metal5 or TopMetal2.

The kit's KLayout deck judges both rules in every ``signoff run
signoff/core.toml``. The run of commit 2ae8ff4 named below reported no
violation, and its logs show both tables executed, in ``front.log``::

    Starting 7.2 Latch-up table
    Executing rule LU.b

and in ``back.log`` the lines ``Executing rule M1.e`` and ``M1.f``, ``M2.e``
and ``M2.f`` through ``M5.e`` and ``M5.f``, and ``Executing rule TM2.bR``.

Sign-off
--------

``signoff/core.toml`` judges the drawn core: zero DRC errors in the kit's
KLayout deck, an LVS match (514 devices and 13 ports), and a
capacitance-only extraction (648.3 fF of wiring) that the testbenches then
simulate. Its own row is the open-loop gain of bb_ota alone into the
channel's network (``benches/open_loop.sp``, with the two straps added in
the testbench). The floor is 21.6 dB, the open-loop gain at which the
closed-loop gain falls to the 4.0 dB of the gain row.

=====================  ========  =======  =======  =======
Row                    Limit     tt       slow     fast
=====================  ========  =======  =======  =======
open_loop_gain (dB)    21.6 min  37.29    28.02    34.56
=====================  ========  =======  =======  =======

The figures are from ``signoff run -j 2 signoff/core.toml`` on the
extracted layout of commit d3cda0a (the cells of this revision), which
passed DRC, LVS, extraction, the row and the fault. The planted fault
``tests/faults/layout_missing_via.patch`` leaves out the Via1 on the output
of one stage-1 I1 finger, and the same run reports it caught by LVS.

Extracted against schematic
---------------------------

``signoff/baseband.toml`` gives bb_ota its layout, so every testbench of the
channel simulates the extracted core. The table compares the extracted core
with the schematic (which carries no estimated wire loads inside the core)
at each corner, on the revision before the other blocks were drawn, when
they were simulated as schematics. The page "Channel layout" gives the rows
with every block drawn. Against the extracted column they move the
bandwidth by at most 0.002 MHz, every phase margin by at most 1.1 degrees
(the stage-2 CM loop at fast, 75.4 to 74.4 degrees) and the outer CM peak
up by at most 0.31 dB (fast, -5.64 to -5.33 dB), in the CI run of commit
46170a9. The extracted figures are from the whole ``signoff run
signoff/baseband.toml`` that ``.ci/run`` made on a clean clone of commit
90fe93b (the README's results), and the power at slow and fast from
``make curves`` on commit 2ae8ff4, which has the same cells. The schematic
figures are from ``signoff sim signoff/baseband.toml ac noise cm stab startup
tbus func power --corner tt,slow,fast -j 6 --schematic`` on commit 90fe93b.
Where a testbench prints a figure for each test code, the worst one is
given.

======================  =====================  =====================  =====================
Figure                  tt (extr. / sch.)      slow (extr. / sch.)    fast (extr. / sch.)
======================  =====================  =====================  =====================
gain (dB)               5.576 / 5.576          4.565 / 4.565          5.452 / 5.452
bandwidth (MHz)         1.007 / 1.008          0.704 / 0.671          1.244 / 1.246
noise (nV/rtHz)         59.55 / 59.55          76.95 / 76.95          63.45 / 63.45
CM error (%)            0.103 / 0.103          0.039 / 0.039          0.197 / 0.196
test bus (mV)           0.233 / 0.233          1.749 / 1.749          0.193 / 0.193
power (uW)              293.0 / 293.0          7.401 / 7.401          4066 / 4066
function gain (dB)      5.533 / 5.533          4.741 / 4.733          5.421 / 5.421
DM margin (deg)         67.42 / 70.54          85.70 / 90.24          71.22 / 73.73
stage-1 CM margin       64.36 / 64.69          67.12 / 67.28          62.18 / 62.07
(deg)
stage-2 CM margin       65.33 / 66.69          75.52 / 78.33          75.43 / 76.89
(deg)
outer CM loop (dB)      -5.97 / -6.24          -11.26 / -11.47        -5.64 / -5.52
start-up (us)           0 / 0                  0.094 / 0.096          0 / 0
======================  =====================  =====================  =====================

Every row is met on the extracted core at all three corners (the power row
is judged at tt only), and so are both stretch rows (noise at tt, HD3 at
slow on the model). The extraction costs the differential loop 3.1 degrees
of margin at tt, 4.5 at slow and 2.5 at fast. By the split in section
"Wiring of the stage-1 outputs", most of that is the kit cells' own wiring.
The CM margins move by less than 3 degrees and the outer CM loop by less
than 0.3 dB. The extracted core's wiring raises the slow bandwidth from
0.671 to 0.704 MHz; both are inside the 0.6 to 1.6 MHz row.

Every stab sweep of the schematic run gave a value in every code at every
corner. An earlier revision's schematic (the cells of commit fba7ecd) gave
no stage-2 CM value in code 00 at fast, because that sweep started from a
false operating point: with the testbench's input CM clamp enabled, an
operating point of the same netlist settled with the OTA inputs at 11 mV,
where the clamp's hold node stood 11 uV from the input CM across its
1 GOhm resistor, a current under the solver's tolerance. The DM and
outer-loop sweeps ran with the clamp off and were not affected. The
testbench has had no clamp since (page "Stage CM loops in the closed
channel").

The offset row gave a sigma of 1.73 mV over 50 mismatch samples in the same
``signoff run signoff/baseband.toml``, on the extracted core, as signoff
simulates every row once bb_ota has its layout. Note that the extraction
lists each finger of a kit cell as a transistor of its own, so the mismatch
run draws every finger apart, where the schematic draws once for each kit
cell. The 300-sample record of ``make mismatch`` runs the offset on the
schematic, where the specification judges it.

Break points of the CM loops
----------------------------

The stab testbench opens each stage's CM loop across the channel's CMFB
strap, Rstrap_1 (feed1 to g6_1) or Rstrap_2 (feed2 to g6_2) in
``benches/bb_channel_wires.spice`` (``cells/bb_channel.spice`` until the
top was drawn). Before the core was drawn, an earlier revision of
the cells held that strap inside each stage cell as Rwire_feed, and the
testbench broke the loop there. Both breaks sit between the same two nodes,
the outputs of I4, I5 and I7 and the gates of I6, so they must give the same
loop gain.

``make breaks`` checks this, and the table below is from its run on commit
2ae8ff4, the cells of this revision. It copies the
project to ``build/breaks``, applies ``sweeps/breaks_inside.patch`` to the
copy, which moves each strap back inside its stage with the same value and
restores the old injection, and runs ``signoff sim signoff/baseband.toml stab
--corner C -j 2 --schematic`` at tt, slow and fast in the project and in the
copy. The table gives the worst test code of each row.

======  ===============  ==========  =============  ================  ==========
Corner  Row              Worst code  Channel strap  Inside the stage  Difference
======  ===============  ==========  =============  ================  ==========
tt      pm_cm_stage1     00          64.69          64.69             +0.000
tt      pm_cm_stage2     01          66.69          66.69             +0.000
tt      pm_differential  01          70.54          70.54             +0.000
tt      cm_outer_loop    10          -6.24          -6.24             +0.000
slow    pm_cm_stage1     00          67.28          67.28             +0.000
slow    pm_cm_stage2     00          78.33          78.33             +0.000
slow    pm_differential  10          90.24          90.24             +0.000
slow    cm_outer_loop    10          -11.47         -11.47            +0.000
fast    pm_cm_stage1     10          62.07          62.07             +0.000
fast    pm_cm_stage2     01          76.89          76.89             +0.000
fast    pm_differential  10          73.73          73.73             +0.000
fast    cm_outer_loop    10          -5.52          -5.52             +0.000
======  ===============  ==========  =============  ================  ==========

The margins are in degrees and the outer CM loop in dB. The two breaks give
the same figure in every code at every corner, and the AC results that the
testbench writes are identical byte for byte in all 12 files. On the landed
cells both runs reached a false operating point of the schematic in code 00
at fast (section "Extracted against schematic") and gave no stage-2 CM
figure there. On this revision every code gives a figure at every corner.

The testbench of that commit measured each stage's CM loop with the outer CM
loop opened by a clamp of the OTA input CM. The present testbench measures it
in the closed channel, in six cases a corner (the four codes, and codes 10
and 11 with 1 pF on atest). ``python -m sweeps.breaks --corners tt`` on the
schematic of commit 258d8e4, with the input capacitors, gave the same figure
for both breaks in every case (stage-1 CM 56.88 degrees in code 10 with
1 pF, stage-2 CM 64.43 degrees in code 11 with 1 pF, differential 79.65
degrees, outer CM loop -14.93 dB), with the AC results identical in all 6
files. Slow and fast were not run with the present testbench.

Changing the counts
-------------------

The script places whatever the stage cells list. It stops with a message,
and writes no GDS, when an instance has no position (``XI1_`` to ``XI7_``
and ``XDUM_`` are known), when the two halves of a matched pair differ in
count, when a row needs more than its six tracks or holds more than three
pairs, when a net pairs with two partners or the pairs cannot be split into
two halves, or when an element other than a kit-cell instance is in the
core. When a change of counts adds or removes a matched row, add or remove
two ``XDUM_`` instances in that stage.
