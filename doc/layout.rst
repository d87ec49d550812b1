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

======  =========  ==========================================================
Rows    Stage      Contents
======  =========  ==========================================================
1, 2    stage 1    I1 and I1', interdigitated instance by instance
3, 4    stage 1    I6 and I6', interdigitated instance by instance
5       stage 2    I1 and I1', interdigitated instance by instance
6       stage 1    I2 and I2' interdigitated, then I3, I4, I5 and I7
7       stage 2    I2 and I2' interdigitated, then I3, I4, I5 and I7
8       stage 2    I6 and I6', interdigitated instance by instance
======  =========  ==========================================================

Rows 1 to 6 hold every pin of the stage-1 outputs o1p and o1m, so those two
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
it. The six rows that carry o1p and o1m therefore need three tracks for o1p
and three and a short one for o1m, where a track for each row and net would
be twelve. Straps of one net that land closer than a via pitch on a shared
track get one Via2 and a Metal2 bar along the track.

A net on more than one track has a vertical Metal2 spine outside the rows.
The first half runs its spines on the left and the second half on the
right, so no two partners run side by side. A net without a partner goes to
the side nearer its pins. Spines stand 0.96 um apart. The outer tracks stay
0.5 um from the rails, so that a strap to a track keeps the Metal2 space from
a dummy's strap to the rail on either side. The vss rails are joined by a
Metal1 bar on the left and the vdd rails by one on the right.

The CMFB straps (feed1 to g6_1 and feed2 to g6_2) are not drawn. They stay
in ``cells/bb_channel.spice``, so the stab testbench can break each CM loop
at nets that the schematic and the extraction both keep.

Wiring of the stage-1 outputs
-----------------------------

The stage-1 outputs set the non-dominant pole of the differential loop, so
their wiring capacitance is what the extraction costs in DM margin. A
capacitor between o1p and o1m counts twice in the differential half circuit.
The table sums the capacitors of the extracted netlist for each net. Both
columns are from ``signoff extract signoff/core.toml bb_ota`` followed by
``python -m layout.wiring``, on the cells of this revision: the first with
the layout script of the previous revision (partner tracks side by side,
every spine on the left), the second with this one.

=======  ===============  ===============  ==========================================
Net      Previous (fF)    This one (fF)    Largest parts now (fF)
=======  ===============  ===============  ==========================================
o1p      131.6            84.3             vdd 31.5, vss 18.7, im 11.5, g6_1 10.4
o1m      132.1            86.3             vss 26.0, vdd 23.5, ip 12.5, g6_1 12.1
op       52.9             41.1             vss 12.3, vdd 10.7, o1m 6.7, g6_2 6.6
om       52.0             39.9             vdd 13.3, vss 8.6, o1p 6.7, g6_2 5.2
ip       41.2             30.4             o1m 12.5, im 6.3, vss 5.9, vdd 4.9
im       41.8             30.0             o1p 11.5, ip 6.3, vdd 6.3, vss 5.1
g6_1     48.8             43.4             o1m 12.1, vss 10.5, o1p 10.4, vdd 10.1
=======  ===============  ===============  ==========================================

The coupling between o1p and o1m fell from 53.1 to 2.0 fF, between op and
om from 19.7 to 3.6 fF and between ip and im from 17.0 to 6.3 fF. The whole
core carries 357.9 fF of wiring, against 438.8 fF before.

Most of what is left on o1p and o1m is inside the kit cells. Extracted
alone (``signoff extract signoff/core.toml sg13g2_inv_4``, and the same for
sg13g2_inv_1), the output of an inv_4 carries 1.58 fF (0.62 to vdd, 0.50 to
vss and 0.47 to its own input), the input of an inv_4 1.10 fF and the input
of an inv_1 0.36 fF. Each stage-1 output drives 32 inv_4 outputs, 8 inv_4
inputs of stage 2 and 5 inv_1 inputs of the stage-1 estimator, which comes to
61.2 fF before any strap is drawn. The straps, tracks and spines add about
23 fF to o1p and 25 fF to o1m, so a total under 70 fF cannot be reached with
these cells and counts. Note that the schematic carries none of the cells'
own wiring, so that part of the gap between schematic and extraction
remains whatever the routing.

The stab testbench gives the DM margin at each corner with the previous
layout, with this one and on the schematic, from ``signoff sim
signoff/baseband.toml stab --corner C -j 2`` on this revision's cells (worst
test code):

=========  ===============  ==========  ==========
Corner     Previous layout  This one    Schematic
=========  ===============  ==========  ==========
tt         51.37            56.89       60.40
slow       81.79            85.72       89.52
fast       55.55            60.98       63.84
=========  ===============  ==========  ==========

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
signoff/core.toml``. The run of this revision reported no violation, and its
logs show both tables executed, in ``front.log``::

    Starting 7.2 Latch-up table
    Executing rule LU.b

and in ``back.log`` the lines ``Executing rule M1.e`` and ``M1.f``, ``M2.e``
and ``M2.f`` through ``M5.e`` and ``M5.f``, and ``Executing rule TM2.bR``.

Sign-off
--------

``signoff/core.toml`` judges the drawn core: zero DRC errors in the kit's
KLayout deck, an LVS match (316 devices and 13 ports), and a
capacitance-only extraction (357.9 fF of wiring) that the testbenches then
simulate. Its own row is the open-loop gain of bb_ota alone into the
channel's network (``benches/open_loop.sp``, with the two straps added in
the testbench). The floor is 21.6 dB, the open-loop gain at which the
closed-loop gain falls to the 4.0 dB of the gain row.

=====================  ========  =======  =======  =======
Row                    Limit     tt       slow     fast
=====================  ========  =======  =======  =======
open_loop_gain (dB)    21.6 min  37.31    27.23    34.64
=====================  ========  =======  =======  =======

The figures are from ``signoff run -j 2 signoff/core.toml`` on the
extracted layout of this revision, which passed. The planted fault
``tests/faults/layout_missing_via.patch`` leaves out the Via1 on the output
of one stage-1 I1 finger, and the same run reports it caught by LVS.

Extracted against schematic
---------------------------

``signoff/baseband.toml`` gives bb_ota its layout, so every testbench of the
channel simulates the extracted core. The table compares the extracted core
with the schematic (which carries no estimated wire loads inside the core)
at each corner. Each figure is from ``signoff sim signoff/baseband.toml ac
noise cm stab startup tbus func power --corner C -j 2`` on this revision,
with ``--schematic`` for the second value. Where a testbench prints a figure
for each test code, the worst one is given.

======================  =====================  =====================  =====================
Figure                  tt (extr. / sch.)      slow (extr. / sch.)    fast (extr. / sch.)
======================  =====================  =====================  =====================
gain (dB)               5.575 / 5.575          4.424 / 4.424          5.456 / 5.456
bandwidth (MHz)         1.010 / 1.010          0.707 / 0.674          1.252 / 1.253
noise (nV/rtHz)         66.27 / 66.27          93.26 / 93.26          71.26 / 71.26
CM error (%)            0.362 / 0.362          0.278 / 0.278          0.467 / 0.468
test bus (mV)           0.233 / 0.233          1.338 / 1.338          0.193 / 0.193
power (uW)              181.6 / 181.6          5.688 / 5.688          2517 / 2517
function gain (dB)      5.532 / 5.532          4.657 / 4.649          5.425 / 5.426
DM margin (deg)         56.89 / 60.40          85.72 / 89.52          60.98 / 63.84
stage-1 CM margin       63.11 / 62.97          62.07 / 61.58          63.72 / 63.33
(deg)
stage-2 CM margin       63.58 / 64.46          77.10 / 78.54          68.10 / 68.26
(deg)
outer CM loop (dB)      -5.49 / -5.65          -10.42 / -10.42        -5.77 / -5.32
start-up (us)           0 / 0                  0.105 / 0.119          0 / 0
======================  =====================  =====================  =====================

Every row is met on the extracted core at all three corners (the power row
is judged at tt only), apart from the 60 nV/rtHz stretch goal on noise,
which the schematic misses as well. The extraction costs the differential
loop 3.5 degrees of margin at tt, 3.8 at slow and 2.9 at fast. By the split
in section "Wiring of the stage-1 outputs", most of that is the kit cells'
own wiring. The CM
margins and the outer CM loop move by less than 1.5 degrees and 0.5 dB.

The offset row gave a sigma of 3.01 mV over 50 mismatch samples on the
extracted core, in ``signoff sim signoff/baseband.toml offset --corner tt
--samples 50 -j 2`` on this revision. Note that the extraction lists each
finger of a kit cell as a transistor of its own, so the mismatch run draws
every finger apart, where the schematic draws once for each kit cell. The
figure is therefore not comparable with a schematic run, and no schematic
run of the offset row was made on these cells.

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
