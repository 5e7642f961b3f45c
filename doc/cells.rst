Cells
=====

This guide describes the controller cells that are built so far, the
delay stage dl_stage and the sample flop sample_dff. Both are drawn by
Magic Tcl generators from the sizes in tool/sizing.tcl, and both pass
DRC, LVS and extraction under ``signoff run signoff/controller.toml``.

dl_stage
--------

dl_stage is one non-inverting stage of the delay line, two inverters in
series. Both inverters are powered from vsense, the sensed output, so
the stage delay falls as the output rises. This is the sensor of the
adaptive pulse-train converter (Integrated Adaptive DC/DC Conversion
with Adaptive Pulse-Train Technique for Low-Ripple Fast-Response
Regulation, section 2).

A small NMOS pulls the stage output to vss while clear is high. You
drive clear at 1.2 V levels from the vdd domain, high from shortly
after the sampling edge until the next rising edge of the reference
clock, so the line holds no edge from an earlier period.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - stage input, metal1 at the left edge
   * - out
     - output
     - stage output, metal1 at the right edge, at the height of in
   * - clear
     - input
     - high pulls out to vss, metal2 strip over the vsense rail
   * - vsense
     - supply
     - top rail, metal1, ties the n-well
   * - vss
     - ground
     - bottom rail, metal1, ties the substrate

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W
     - L
   * - inverter PMOS (two)
     - sg13_lv_pmos
     - 0.6 um (dl_wp)
     - 3.02 um (dl_l)
   * - inverter NMOS (two)
     - sg13_lv_nmos
     - 0.3 um (dl_wn)
     - 3.02 um (dl_l)
   * - clear NMOS
     - sg13_lv_nmos
     - 0.15 um (dl_clear_w)
     - 0.13 um (dl_clear_l)

Each inverter is a horizontal NMOS under a horizontal PMOS with one
vertical gate. The vss rail runs over a p-tap strip and the vsense rail
over an n-tap strip.

The clear NMOS sits right of the second inverter and shares the drain
diffusion of its NMOS. Its diffusion narrows to 0.15 um under the gate,
the kit's minimum, and is 0.3 um wide under the contacts. The gate rises
past the out route to a poly contact with a via1 on top, and a metal2
strap takes it up to the clear strip. The clear strip runs over the
vsense rail the whole cell wide, so that clear runs along the row like
a third rail.

At dl_l 3.02 um the stage is 8.51 um wide between its abutment edges and
2.94 um tall from rail edge to rail edge. The width grows with the gate
lengths as 2 (dl_l + 0.95) + dl_clear_l + 0.44 um. The generator
records the abutment box in the cell property abutment_um.

You tile stages by plain abutment at that pitch. The output of one
stage then meets the input of the next on metal1, the clear strips join
into one metal2 line, and the rails, taps and well merge. The unit test
tests/tiling.test abuts three stages in Magic and checks Magic's DRC,
that the extracted stages chain, and that clear is one net along the
row. A plain row of 21 abutted stages at dl_l 3.02 um passed the kit's
KLayout DRC decks with no violation.

Do not mirror a stage against its neighbour. A trial with two mirrored
copies failed the kit's KLayout deck at the join (Act.b and pSD.b),
because the diffusion ends 0.07 um from the right edge.

sample_dff
----------

sample_dff is a static master-slave flop that samples d on the falling
edge of clk. The master latch is transparent while clk is high and the
slave while clk is low. In the controller, clk is the reference clock
clk_ref, and four flops sample taps 18 to 21 of the delay line. The
flop runs from vdd at 1.2 V, behind a level shifter, because a tap that
swings only to vsense would leave the PMOS of the first inverter half on
at the low end of the output range.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - d
     - input
     - data, metal2 strap at the left end of the latch chain
   * - clk
     - input
     - clock, samples on the falling edge, metal1 at the left edge
   * - q
     - output
     - sampled data, metal2 strap at the right end of the latch chain
   * - vdd
     - supply
     - top rail, metal1, ties the n-well
   * - vss
     - ground
     - bottom rail, metal1, ties the substrate

The flop has 20 devices, sg13_lv_pmos W 0.6 um (ff_wp) and sg13_lv_nmos
W 0.3 um (ff_wn), all at L 0.13 um (ff_l). A clock buffer makes clkn and
clkp. Each latch is a transmission gate, an inverter and a feedback
inverter with a transmission gate.

The NMOS row runs along the bottom and the PMOS row along the top, in
two diffusion chains, one for the clock buffer and one for both latches.
Metal2 straps join the NMOS and PMOS contacts of each shared node, and
five metal1 tracks between the rows carry the clocks and the latch
feedback. The cell is 6.27 um wide and 4.87 um tall from rail edge to
rail edge, and records its abutment box like dl_stage. Flops abut in a
row and share rails, taps and well. tests/tiling.test abuts four flops
in Magic and checks Magic's DRC, shared rails, and that no d, clk or q
of one flop touches another's.

Sign-off figures
----------------

These figures come from ``signoff run signoff/controller.toml --only
drc,lvs,pex -v`` with signoff 1.6c on the cells that ``tclsh
tool/mistyrail.tcl all`` builds, where dl_l is 3.02 um. Area counts
the n-well's 0.24 um overhang on each side. Wiring capacitance is
Magic's extracted capacitance, without wire resistance.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Area
     - Wiring capacitance
   * - dl_stage
     - no violation
     - 5 devices and 5 ports match
     - 28.588 um2
     - 4.53 fF
   * - sample_dff
     - no violation
     - 20 devices and 5 ports match
     - 34.492 um2
     - 13.83 fF

The delay of dl_stage over the corners is in the stage delay report, and
the flop's sampling and clock-to-output delay in the sample flop report.
