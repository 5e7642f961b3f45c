Cells
=====

This guide describes the controller cells that are drawn so far. They
are the delay stage dl_stage, the delay line delay_line, the sample flop
sample_dff, the level shifter level_shift, the clear generator
clear_gen and the sensor that joins them, the window, the modulator
and the dead time of the pulse-train path, the gate driver and the ramp
comparators. All are drawn by Magic Tcl
generators from the sizes in tool/sizing.tcl, and all pass DRC, LVS and
extraction under ``signoff run signoff/controller.toml``. So do the gate
driver and the ramp comparators, which are not row cells. The power
switch and the controller top are schematics only so far. The controller blocks report describes
their circuits and benches.

level_shift, sample_dff, clear_gen, window, modulator and dead_time are
drawn at one height, 4.87 um from rail edge to rail edge, so that they
abut in one row.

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
     - 3.01 um (dl_l)
   * - inverter NMOS (two)
     - sg13_lv_nmos
     - 0.3 um (dl_wn)
     - 3.01 um (dl_l)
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

At dl_l 3.01 um the stage is 8.49 um wide between its abutment edges and
2.94 um tall from rail edge to rail edge. The width grows with the gate
lengths as 2 (dl_l + 0.95) + dl_clear_l + 0.44 um. The generator
records the abutment box in the cell property abutment_um.

You tile stages by plain abutment at that pitch. The output of one
stage then meets the input of the next on metal1, the clear strips join
into one metal2 line, and the rails, taps and well merge. The unit test
tests/tiling.test abuts three stages in Magic and checks Magic's DRC,
that the extracted stages chain, and that clear is one net along the
row. A plain row of 21 abutted stages at dl_l 3.02 um passed the kit's
KLayout DRC decks with no violation, and delay_line at 3.01 um passes
the DRC of sign-off (Sign-off figures).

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

delay_line
----------

delay_line is the sensing line of the controller, 21 dl_stage cells in
series. Every stage runs from vsense, and clear empties all of them
together. An edge that you launch at in reaches tap20, the decision
tap, after 20 stages. Taps 12 and 18 to 21 are brought out for the
level shifters and sample flops of the sensor. Stage 21 loads tap20 in
the same way as the next stage loads every other tap.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Place at dl_l 3.01 um
   * - in
     - input
     - metal1
     - left edge, x 0 to 0.2 um, y 1.195 to 1.455 um
   * - clear
     - input
     - metal2
     - strip over the vsense rail, the whole width, y 2.61 to 2.91 um
   * - tap12
     - output
     - metal2
     - bottom edge, x 101.58 to 101.88 um
   * - tap18
     - output
     - metal2
     - bottom edge, x 152.52 to 152.82 um
   * - tap19
     - output
     - metal2
     - bottom edge, x 161.01 to 161.31 um
   * - tap20
     - output
     - metal2
     - bottom edge, x 169.50 to 169.80 um
   * - tap21
     - output
     - metal2
     - bottom edge, x 177.99 to 178.29 um
   * - vsense
     - supply
     - metal1
     - top rail, the whole width, y 2.58 to 2.94 um
   * - vss
     - ground
     - metal1
     - bottom rail, the whole width, y 0 to 0.36 um

The generator places the stages in one row by plain abutment at the
pitch that dl_stage records in abutment_um, and mirrors none of them.
Each tap leaves the out route of its stage through a via1 just left of
the junction with the next stage. A metal2 wire 0.3 um wide takes it
straight down across the vss rail to the bottom edge, where you place
the level shifters. The tap of stage k lies between k times the pitch
less 0.3 um and k times the pitch. The tap wires stay below the clear
straps of the stages and at least one pitch apart.

At dl_l 3.01 um the line is 178.29 um wide, 21 stage pitches of 8.49
um, and 2.94 um tall from rail edge to rail edge. The generator records
the abutment box in abutment_um like dl_stage.

The generator reads dl_stage.mag from the folder that the layout step
draws into, so you draw both cells in the same run with dl_stage first,
for example with ``tclsh tool/mistyrail.tcl layout dl_stage
delay_line``. It stops with a message when dl_stage.mag is missing or
was drawn at another dl_l. The unit test tests/delay_line.test
extracts the line in Magic and checks the port order, that the 21
stages chain from in, that the taps are the outputs of stages 12 and
18 to 21, that clear is one net and that every stage sits on vsense
and vss.

The sign-off figures of delay_line are in the Sign-off figures section
below, with those of the other cells.

level_shift
-----------

level_shift carries one tap of the delay line from the vsense domain to
the vdd domain, for one sample flop. An input inverter powered from
vsense makes inb from in. Two wide NMOS pull node a low while in is high
and node b low while inb is high, against two cross-coupled PMOS loads
from vdd. An output inverter in the vdd domain drives out as the
inverse of a, so out follows in at 1.2 V levels. The loads are long and
narrow, so that a tap at 0.75 V still overpowers them.

While clear is high, a reset NMOS pulls b low, which sets a high and out
low. A shifter whose input and complement both sit near 0 V keeps the
state it woke in (design review, finding 19). After the reset, a tap
reads 1 only if it drove the shifter in the current period, and a dead
line reads 0 with no static current. You drive clear from clear_gen,
the same line that clears the delay line.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - tap from the delay line in the vsense domain, metal2 strap at
       x 2.755 um from y 2.87 um up to the vdd rail
   * - clear
     - input
     - high resets out to 0, metal2 strap at x 8.03 um from y 1.87 um
       up to the vdd rail
   * - out
     - output
     - in at vdd levels, metal2 strap at x 8.57 um from y 0.70 um up to
       the vdd rail
   * - vsense
     - supply
     - metal2 strip over the vss rail, ties the vsense well
   * - vdd
     - supply
     - top rail, metal1, ties the n-well of the latch
   * - vss
     - ground
     - bottom rail, metal1, ties the substrate

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W
     - L
   * - input inverter PMOS MP1
     - sg13_lv_pmos
     - 0.6 um (ls_wp)
     - 0.13 um (ls_l)
   * - input inverter NMOS MN1
     - sg13_lv_nmos
     - 0.3 um (ls_wn)
     - 0.13 um (ls_l)
   * - input NMOS MN2 and MN3
     - sg13_lv_nmos
     - 1.0 um (ls_wn_input)
     - 0.13 um (ls_l)
   * - cross-coupled loads MP2 and MP3
     - sg13_lv_pmos
     - 0.3 um (ls_wp_load)
     - 0.5 um (ls_l_load)
   * - reset NMOS MN4
     - sg13_lv_nmos
     - 0.5 um (ls_wn_clear)
     - 0.13 um (ls_l)
   * - output inverter PMOS MP4
     - sg13_lv_pmos
     - 0.6 um (ls_wp)
     - 0.13 um (ls_l)
   * - output inverter NMOS MN5
     - sg13_lv_nmos
     - 0.3 um (ls_wn)
     - 0.13 um (ls_l)

The cell has two n-wells. MP1 sits in a well of its own at vsense, tied
by an n-tap inside it, and the other PMOS devices sit in the vdd well
under the top rail. The kit keeps n-wells of different nets 1.8 um
apart (NW.b1). The vsense well therefore sits low in the cell, 1.92 um
below the vdd well of the n-tap strip and 1.8 um left of the vdd well
of the latch. On its left it keeps 2.04 um from the side, which is
1.8 um more than the 0.24 um by which a neighbour's n-well passes that
side.

Neither Magic nor the kit's KLayout deck checks this gap in a working
cell. Magic checks 0.62 um between any two n-wells. The KLayout deck
traces nets through the transistor channels, so it counts vsense and
vdd as one net and checks only the same-net 0.62 um (NW.b). The
generator keeps the 1.8 um by construction. A separate KLayout
measurement of the wells in a row of four shifters and in the mixed row
below found no gap under 1.8 um. In the mixed row the gap to a flop or
to clear_gen is exactly 1.8 um.

Right of the vsense well, the NMOS devices run along the bottom and the
latch and output PMOS devices along the top. Three metal1 tracks between
the rows carry in, inb, a and b, and metal2 straps join the shared
drains a, b and out. The wide NMOS have two contacts on each source and
drain. At the default sizes the cell is 8.90 um wide and 4.87 um tall
from rail edge to rail edge, and the vsense well with its two gaps takes
the left 5.27 um. The generator records its abutment box like dl_stage.

Shifters abut in a row with each other, with sample_dff and with
clear_gen, and share vdd, vss, the taps and the vdd well. The vsense
strip runs over the vss rail the whole cell wide, so abutted shifters
share vsense, and you connect it once for each group of shifters. The
strip ends at the sides of the cell, so a flop or clear_gen between two
shifters breaks it. The ports in, clear and out are metal2 straps that
end at the lower edge of the vdd rail with no metal2 above them, so you
reach them from above on metal2, across the vdd rail. You cannot reach
them from below on metal2, because the vsense strip runs there.

tests/tiling.test abuts four shifters in Magic and checks Magic's DRC,
that vsense, vdd and vss are shared, and that no in, clear or out of one
shifter touches another's. It also abuts a mixed row of seven cells,
with every ordered pair of level_shift, sample_dff and clear_gen once.
It checks Magic's DRC, that vdd and vss are shared, and that every
signal and each shifter's vsense stay apart. Both rows also passed the
kit's KLayout decks, run as signoff runs them, with no violation.

clear_gen
---------

clear_gen makes the clear pulse for the delay line and the level
shifters from the reference clock clk_ref. Four inverters of L 1.5 um
delay clk to d4, a NOR of clk and d4 makes the pulse, and a two-inverter
buffer drives clear. Clear rises some gate delays after the falling
clock edge, once the sample flops have closed on the line, and falls at
once at the rising edge, so the line is empty when the next edge is
launched. The buffer drives 21 clear devices of the delay line and the
five shifter resets.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - reference clock clk_ref, metal2 strap at x 2.21 um from y 1.47 um
       up to the vdd rail
   * - clear
     - output
     - high from the delayed falling edge to the rising edge, metal2
       strap at x 11.45 um from y 0.85 um up to the vdd rail
   * - vdd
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
   * - delay inverter PMOS (four)
     - sg13_lv_pmos
     - 0.6 um (cg_wp)
     - 1.5 um (cg_l_delay)
   * - delay inverter NMOS (four)
     - sg13_lv_nmos
     - 0.3 um (cg_wn)
     - 1.5 um (cg_l_delay)
   * - NOR PMOS (two, in series)
     - sg13_lv_pmos
     - 1.2 um (cg_wp_nor)
     - 0.13 um (cg_l)
   * - NOR NMOS (two, in parallel)
     - sg13_lv_nmos
     - 0.3 um (cg_wn)
     - 0.13 um (cg_l)
   * - first buffer inverter PMOS
     - sg13_lv_pmos
     - 0.6 um (cg_wp)
     - 0.13 um (cg_l)
   * - first buffer inverter NMOS
     - sg13_lv_nmos
     - 0.3 um (cg_wn)
     - 0.13 um (cg_l)
   * - output inverter PMOS
     - sg13_lv_pmos
     - 1.2 um (cg_wp_drive)
     - 0.13 um (cg_l)
   * - output inverter NMOS
     - sg13_lv_nmos
     - 0.6 um (cg_wn_drive)
     - 0.13 um (cg_l)

The NMOS row runs along the bottom and the PMOS row along the top, in
four diffusion chains, two pairs of delay inverters, the NOR and the
buffer. Each gate is one vertical poly across both rows. Metal2 straps
join the NMOS and PMOS contacts of each shared node, and three metal1
tracks between the rows carry clk and the inner nets. The node between
the two NOR PMOS has no contact. At the default sizes the cell is
11.78 um wide and 4.87 um tall from rail edge to rail edge, and records
its abutment box like dl_stage.

clear_gen abuts sample_dff and level_shift on either side and shares
their rails, taps and vdd well. No metal2 runs above or below its two
ports, so you reach clk and clear on metal2 from either side of the
row. The mixed row in tests/tiling.test holds two copies of clear_gen.

sensor
------

sensor is the delay-line sensor of the controller. It joins the delay
line, clear_gen, five level shifters and five sample flops as
spice/sensor.spice describes them. Each rising edge of clk_ref is
launched into the line, and the falling edge half a period later
samples taps 12 and 18 to 21 through their shifters. A passed output
is high when the edge had reached its tap, so passed20 low is the
decision to charge. clear_gen drives clear, which empties the line and
resets the shifters from shortly after the sampling edge to the next
rising edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Place at dl_l 3.01 um
   * - clk_ref
     - input
     - metal2
     - wire left of the line, x 1.25 to 1.55 um, y 5.55 to 10.175 um
   * - passed12
     - output
     - metal2
     - q strap of the flop of tap 12, x 116.265 to 116.565 um, y 0.85
       to 3.88 um
   * - passed18
     - output
     - metal2
     - q strap of the flop of tap 18, x 193.085 to 193.385 um, y 0.85
       to 3.88 um
   * - passed19
     - output
     - metal2
     - q strap of the flop of tap 19, x 199.955 to 200.255 um, y 0.85
       to 3.88 um
   * - passed20
     - output
     - metal2
     - q strap of the flop of tap 20, x 206.825 to 207.125 um, y 0.85
       to 3.88 um
   * - passed21
     - output
     - metal2
     - q strap of the flop of tap 21, x 213.695 to 213.995 um, y 0.85
       to 3.88 um
   * - vsense
     - supply
     - metal2
     - wire along the left edge, x 0.25 to 0.55 um, y 0.33 to 11.61 um
   * - vdd
     - supply
     - metal1
     - rail of the flop row, x 100.975 to 214.175 um, y 4.51 to 4.87 um
   * - vss
     - ground
     - metal1
     - rail of the flop row, x 99.475 to 214.175 um, y 0 to 0.36 um

The line runs along the top, 2 um from the left edge of the cell. The
flop row runs along the bottom with its vdd rail on top, and none of
its cells is mirrored. A routing channel 4.13 um high therefore keeps
the line's vss rail apart from the row's vdd rail. From left to right
the row holds the shifter of tap 12 right under its tap, the flop of
tap 12 and clear_gen. Further right follow the shifters of taps 18 to
21 side by side and their four flops. The shifter of tap 20 sits right
under its tap, and the other taps jog by up to 0.82 um in the channel.
Metal1 rails carry vdd and vss across the empty stretch of the row
between clear_gen and the shifter of tap 18.

Each flop keeps a gap of 0.6 um on its left, where a via1 brings
clk_ref onto the flop's clk at the left edge. The gap is filled with
n-well, so that the flop's well merges with its neighbour's.

In the channel, metal2 runs vertically and metal3 horizontally, on six
tracks 0.6 um apart. The taps come down on metal2 from the line onto
the in straps of the shifters. Each shifter's output rises on metal2 to
a track of its own and comes down onto the d strap of its flop, which
the generator extends up across the vdd rail. The outputs of taps 12
and 18 share a track, because they do not overlap. clk_ref takes the
bottom track and reaches the line's in through a metal2 wire left of
the line. clear takes the top track and rises from clear_gen on metal3
across the line to a via2 on the line's clear strip.

vsense runs around the left side of the line, outside its clear strip,
and then along the row on metal2 over the vss rail, where it joins the
vsense strips of the shifters. A metal1 strap left of the flop row
joins the vss rails of the line and the row.

The generator also labels the inner nets t12, t18 to t21, s12, s18 to
s21 and clear in the top cell, so that they keep these names in the
extracted netlists. ``signoff extract signoff/controller.toml sensor``
writes build/extracted/sensor.spice, where the line bench finds t20
and s20.

At the default sizes the sensor is 214.175 um wide and 11.94 um tall.
The generator records its abutment box like dl_stage.

The generator reads delay_line, level_shift, clear_gen and sample_dff
from the folder that the layout step draws into, and takes their sizes
and port places from the drawn cells. ``tclsh tool/mistyrail.tcl layout
sensor`` draws them first in the same run. The shifters are placed from
the tap places of the drawn line, so the floor plan follows the taps
table in layout/delay_line.tcl. The generator stops with a message when
a tap would jog by more than 2 um, or when the shifters of taps 18 to
21 would overlap clear_gen.

The unit test tests/sensor.test extracts the sensor in Magic and checks
the port order, the 105 devices of the line and the devices of the
other cells. It checks that each tap is its shifter's in, that each
shifter's out is its flop's d, that clk_ref reaches the line, clear_gen
and all five flops, and that clear reaches the line and all five
shifters.

window
------

window is one row cell, 14.715 um wide, with vss along the bottom and
vdd along the top. From left to right it holds the inverter of tap 18,
XOR(18, 19), the inverter of tap 19, XOR(19, 20), the inverter of tap
20, XOR(20, 21), the inverter of tap 21, and the NOR3 with the output
inverter. Each XOR takes a and its complement from the inverter on its
left and b and its complement from the one on its right, so no more
than three input tracks of metal1 pass any point between the rows.

The XOR outputs x1 to x3 run to the NOR on metal3 and drop onto its
poly contacts on metal2. An assembly that routes metal3 over the cell
must keep clear of the band from about 2.18 to 3.50 um above the
bottom edge. The ports passed18 to passed21 and steady are metal2
straps that end at the lower edge of the vdd rail, and vdd and vss are
the metal1 rails.

modulator
---------

modulator is one row cell, 46.47 um wide. Its 24 logic gates take the
left 40.20 um in pairs, each pair one diffusion chain that shares its
middle rail node, and the soft flop, an instance of sample_dff, abuts
on the right and shares the rails. Every gate and every contacted node
has its own vertical metal2 lane at a pitch of 0.51 um. Nets with more
than one connection run on horizontal metal3 tracks, which the
generator assigns itself, and it stops with a message when they do not
fit between the rails. clkb is the last column of the row and enters
the flop's clock on metal1.

The eleven signal ports are metal2 lanes that end at the lower edge of
the vdd rail. An assembly reaches them from above and needs metal4 to
cross the cell, because the cell uses metal3.

dead_time
---------

dead_time is one row cell, 10.11 um wide. Five diffusion chains hold,
from left to right, the two short inverters of the ng sense, the two
1.0 um inverters that lengthen it, the p_on NOR with the p_off inverter,
the n_on NOR with the hs inverter, and the pg inverter. Two metal1
tracks run between the rows, and metal2 straps join each shared node.
The ports hs, pg, ng, p_off and n_on are metal2 straps that end at the
lower edge of the vdd rail. The generator stops with a message when two
nets on one track come closer than the metal1 spacing.

gate_driver
-----------

At the default sizing gate_driver is 26.52 um wide and 21.45 um tall
between its rails, with
vss along the bottom and vdrv along the top. The pg chain and the ng
chain sit side by side, four stage blocks each. Each block holds its
NMOS fingers below a 0.7 um gap and its PMOS fingers above it, with the
finger count and width w/ng that the sizing gives. A poly bar in the gap
joins the gates of a stage, with a poly contact on every finger and a
metal1 track over it. A metal2 plate over each stage joins its drains
through columns of via1 and reaches past the stage, where one via drops
onto the next stage's track. The sources run on metal1 to the rails,
which lie over tap strips.

p_off and n_on are small metal2 pads in the gap of the first stages. pg
and ng are metal3 plates stacked on the last stages' metal2 plates, so
the gate current leaves sideways. The generator
fails on a finger count that is not whole and on a finger off the 5 nm
grid or under 0.3 um. The rails are 0.36 um metal1, too narrow for the
drivers' peak current, so the assembly must strap them wider.

ramp_compare
------------

ramp_compare is 139.06 um wide and 24.4 um tall. The divider strings set
its size. A band of eleven device groups, alternating PMOS and NMOS,
runs along the bottom. Each comparator takes four neighbouring groups,
the mirror's diode, then the tail, pair and load, then the mirror's
second device, the common-source stage and the PMOS half of both
inverters, then the NMOS half. The bias groups sit between the charge
and discharge comparators. The charge and discharge comparators are the
same drawing, and the floor comparator is that drawing with PMOS and
NMOS swapped, so all three pairs stand alike between their tail and
their load.

Each comparator's inner nodes and output run on short metal1 tracks just
above the devices they join, 0.66 um apart, so they carry 1.7 to 6.3 fF
of wiring. Only ramp, vsense, tap9, level1, nbias, pbias, vdd and vss
rise into a metal3 channel above the band. ramp runs on its lowest
track with vss above it as a shield, and the divider taps on its
highest. Each of the 18 divider stages, a PMOS and its capacitor, has
an n-well of its own, tied to the stage's source and 1.8 um from the
next. charge, discharge and floor are labelled on their metal1 tracks
in the band, so the assembly reaches them from above on metal2, and the
other four ports on their metal3 tracks.

The pairs have no dummy gates and no common centroid, so a gradient
across a pair is not cancelled. Substrate taps run only along the
comparator band.

Sign-off figures
----------------

These figures come from ``signoff run signoff/controller.toml -v`` with
signoff 1.6c, started on Wed Dec 23 00:46:07 UTC 2026 right after
``make JOBS=8 all`` had sized, drawn and extracted every cell. That run
built the cells from the sized file, where dl_l is 3.01 um and
cg_l_delay is 1.5 um. The rows of window, modulator and dead_time come
from a later run of the same command, started on Wed Dec 23 06:10:04 UTC
2026 right after ``make JOBS=8 all``, which gave the six earlier cells
the same figures. The rows of gate_driver and
ramp_compare come from ``signoff run signoff/controller.toml --only
drc,lvs,pex -v``, started on Wed Dec 23 07:20 UTC 2026 after the switch
sizes changed, which gave the nine other cells the same figures. The
modulator row comes from the same command, started at 18:02 UTC on the
same day after the soft-path entry added a NAND2 and an inverter to the
cell, which gave the ten other cells the same figures.
Area counts the n-well's 0.24 um overhang on each
side. Wiring capacitance is Magic's extracted capacitance, without wire
resistance.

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
     - 28.525 um2
     - 4.52 fF
   * - sample_dff
     - no violation
     - 20 devices and 5 ports match
     - 34.492 um2
     - 13.83 fF
   * - level_shift
     - no violation
     - 9 devices and 6 ports match
     - 47.932 um2
     - 7.84 fF
   * - clear_gen
     - no violation
     - 16 devices and 4 ports match
     - 62.649 um2
     - 12.95 fF
   * - delay_line
     - no violation
     - 105 devices and 9 ports match
     - 568.49 um2
     - 93.58 fF
   * - sensor
     - no violation
     - 266 devices and 9 ports match
     - 2608.5 um2
     - 275.2 fF
   * - window
     - no violation
     - 40 devices and 7 ports match
     - 77.646 um2
     - 23.61 fF
   * - modulator
     - no violation
     - 98 devices and 13 ports match
     - 239.91 um2
     - 83.45 fF
   * - dead_time
     - no violation
     - 22 devices and 7 ports match
     - 54.115 um2
     - 15.72 fF
   * - gate_driver
     - no violation
     - 16 devices and 6 ports match
     - 585.63 um2
     - 106.29 fF
   * - ramp_compare
     - no violation
     - 73 devices and 7 ports match
     - 3393.1 um2
     - 460.87 fF

The delay of dl_stage over the corners is in the stage delay report, and
the flop's sampling and clock-to-output delay in the sample flop report.
