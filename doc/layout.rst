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
5       stage 1    I2 and I2' interdigitated, then I3, I4, I5 and I7
6       stage 2    I2 and I2' interdigitated, then I3, I4, I5 and I7
7       stage 2    I1 and I1', interdigitated instance by instance
8       stage 2    I6 and I6', interdigitated instance by instance
======  =========  ==========================================================

A matched row holds at most eight pairs. A pair of positions that needs more
is split over several rows, and every other row starts with the second
position, so each pair keeps a common centroid. Each matched row ends in a
dummy inverter on either side (``XDUM_`` in the stage cells, off, with Y on
vss and A on vdd), so every finger of I1, I1', I6 and I6' sees the same
neighbours. The dummies are in the schematic too, and the script stops when a
stage lists more or fewer than two for each of its matched rows.

Each pin gets a Via1 and a vertical Metal2 strap to the Metal3 track of its
net in the same row. Inputs take the lower tracks and outputs the upper ones.
The outer tracks stay 0.5 um from the rails, so that a strap to a track keeps
the Metal2 space from a dummy's strap to the rail on either side.
A net used in more than one row has a vertical Metal2 spine in the channel on
the left of the rows. The vss rails are joined by a Metal1 bar on the left
and the vdd rails by one on the right.

The CMFB straps (feed1 to g6_1 and feed2 to g6_2) are not drawn. They stay
in ``cells/bb_channel.spice``, so the stab testbench can break each CM loop
at nets that the schematic and the extraction both keep.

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
  and every pair of Metal2 straps against the Metal2 space. Nothing is drawn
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
KLayout deck, an LVS match (292 devices and 13 ports), and a
capacitance-only extraction (429 fF of wiring) that the testbenches then
simulate. Its own row is the open-loop gain of bb_ota alone into the
channel's network (``benches/open_loop.sp``, with the two straps added in
the testbench). The floor is 21.6 dB, the open-loop gain at which the
closed-loop gain falls to the 4.0 dB of the gain row.

=====================  ========  =======  =======  =======
Row                    Limit     tt       slow     fast
=====================  ========  =======  =======  =======
open_loop_gain (dB)    21.6 min  37.32    27.25    34.64
=====================  ========  =======  =======  =======

The figures are from ``signoff run signoff/core.toml`` on the extracted
layout of this revision. The planted fault
``tests/faults/layout_missing_via.patch`` leaves out the Via1 on the output
of one stage-1 I1 finger, and the same run reports it caught by LVS.

Extracted against schematic
---------------------------

``signoff/baseband.toml`` gives bb_ota its layout, so every testbench of the
channel simulates the extracted core. The table compares the extracted core
with the schematic (which no longer carries estimated wire loads inside the
core) at each corner. Each figure is from ``signoff sim
signoff/baseband.toml ac noise cm stab startup tbus func power --corner C``
on this revision, with ``--schematic`` for the second value. Where a
testbench prints a figure for each test code, the worst one is given.

======================  =====================  =====================  =====================
Figure                  tt (extr. / sch.)      slow (extr. / sch.)    fast (extr. / sch.)
======================  =====================  =====================  =====================
gain (dB)               5.575 / 5.575          4.426 / 4.426          5.456 / 5.456
bandwidth (MHz)         1.009 / 1.010          0.745 / 0.668          1.252 / 1.253
noise (nV/rtHz)         66.23 / 66.23          93.21 / 93.22          71.22 / 71.22
CM error (%)            0.736 / 0.736          0.564 / 0.564          0.954 / 0.954
test bus (mV)           0.233 / 0.233          1.338 / 1.338          0.193 / 0.193
power (uW)              176.6 / 176.6          5.614 / 5.614          2447 / 2447
function gain (dB)      5.532 / 5.532          4.667 / 4.651          5.426 / 5.426
DM margin (deg)         51.84 / 60.88          82.19 / 90.09          56.05 / 64.31
stage-1 CM margin       62.62 / 63.61          61.77 / 61.63          64.27 / 64.96
(deg)
stage-2 CM margin       59.08 / 60.89          72.58 / 74.86          61.85 / 62.30
(deg)
outer CM loop (dB)      -4.82 / -5.25          -9.76 / -10.23         -4.96 / -4.82
start-up (us)           0 / 0                  0.097 / 0.126          0 / 0
======================  =====================  =====================  =====================

Every row is met on the extracted core at all three corners (the power row
is judged at tt only). The wiring costs the differential loop about 9
degrees of margin at tt and 8 at fast (51.8 and 56.1 degrees against the
45-degree row), and the outer CM loop 0.4 dB at tt.

The offset row gave a sigma of 2.77 mV over 50 mismatch samples on the
extracted core, in ``make check JOBS=2`` on this revision. Note that the
extraction lists each finger of a kit cell as a transistor of its own, so
the mismatch run draws every finger apart, where the schematic draws once
for each kit cell. The figure is therefore not comparable with a schematic
run, and no schematic run of the offset row was made on these cells.

Changing the counts
-------------------

The script places whatever the stage cells list. It stops with a message,
and writes no GDS, when an instance has no position (``XI1_`` to ``XI7_``
and ``XDUM_`` are known), when the two halves of a matched pair differ in
count, when a row needs more than its six tracks, or when an element other
than a kit-cell instance is in the core. When a change of counts adds or
removes a matched row, add or remove two ``XDUM_`` instances in that stage.
