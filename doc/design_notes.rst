Design notes
============

We keep one note per design failure met on the way, with its cause and fix.
Each figure names the ``signoff`` command that made it and whether it comes
from the schematic or the extracted layout. Schematic figures use the kit's
models with junction areas given. Notes written before the wire loads went in
say so.

Hold switch length
------------------

The droop row of the OLOSH specification allows 2 mV over 10 ms at 125 C. On
the cap-low MIM of olosh_hold_cap (8.81 pF) that is 1.762 pA on HOLD. In hold
Mp's gate is at VDD and its source side and well follow OUT, so the leakage is
Mp's conductance times the buffer offset.

We first ran Mp alone at the specification's L of 0.35 um (two fingers of
0.42 um). At ff, 1.62 V, 125 C it conducted 6.32 nS near zero offset, 3.3 to
12.7 nS over 10 mismatch samples, so 5 mV of offset leaked 34 pA and the row
needed an offset under 0.28 mV (0.14 mV at the worst sample). No untrimmed
buffer holds that. The lvt device's threshold roll-off leaves only 0.42 V of
reverse gate drive at 1.62 V and a 1.2 V level, and the subthreshold current
falls by a decade for about 0.12 V. Width didn't help (12.9 nS at 2 um). Length
did: 0.40 nS at 0.5 um, 0.10 nS at 0.8 um and 69 pS at 1.0 um. These length
probes were separate ngspice runs of the same device, not kept as benches.

Cause: the specification fixes Mp at L 0.35 um.

Fix: Mp is two 0.42 um fingers at L 1.0 um, as the architecture's section Hold
switch length gives it. (The fs corner later took it to L 2.0 um, see Droop
margin at the fs corner.) The bench ``switch_leakage`` now drives the
olosh_hold_switch cell itself in hold (SMP low, TIE high, OUT at HOLD plus the
offset). ``signoff sim signoff/olosh.toml switch_leakage --corner ff_hot --at
vdd=1.62 --samples 10`` gave:

===========================  ================  ===============  ==================
Point (125 C)                G (pS)            At 5 mV (pA)     Offset bound (mV)
===========================  ================  ===============  ==================
ff, 1.62 V                   85.2              0.438            20.7
ff, 1.62 V, 10 samples       75.2 to 100.5     0.386 to 0.519   17.5 to 23.4
===========================  ================  ===============  ==================

The 85.2 pS include 16.3 pS of drain junction (see below), so the channel alone
is 68.9 pS, near the 68 pS of the first probe. The whole ``signoff run`` puts the row's
worst at 0.438 pA against 1.76 pA, with 0.117 pA at tt. At ss, -40 C, 1.62 V
two fingers at L 1.0 um still pass 0.9 V with 78 kOhm, 0.8 us on 10 pF (a
probe run, not kept), and the acquisition row settles at every corner.

Mp's drain junction was zeroed by a short pd
--------------------------------------------

The first hold switch cell gave Mp's inner drain pd = 0.29 um, its length
along the diffusion. The kit's models run with permod = 1, which subtracts the
gate edge from pd. With pd below W the sidewall went to zero and the drain
junction read 5 fS instead of the 17 pS that jss and jsws give by hand.

Cause: a perimeter that left out the gate edges.

Fix: pd = 0.71 um per finger, which counts the gate edge, and ad = 0.0609 um²,
half of the shared 0.42 by 0.29 um drain. At ff, 1.62 V, 125 C the junction is
16.3 pS, the difference between the bench as it stands and a copy of the cell
with Mp's ad and pd set to zero (68.9 pS, a run of ``signoff sim ...
switch_leakage`` on that copy, not kept). Every MOS in circuit/ gives pd and ps
with the gate edge in.

The cap-low MIM is 8.81 pF
--------------------------

The plan budgeted 8.84 pF for the cap-low MIM. olosh_hold_cap (16 units of
cap_mim_m3_1, 17.53 um square) measures 10.00 pF at tt, 8.81 pF cap low and
11.27 pF cap high, so the droop allowance is 1.762 pA rather than 1.77 pA.
``olosh.leakage`` uses 8.81 pF for the offset bound, and the project row
switch_leakage holds the leakage at 5 mV to 1.76 pA.

Buffer offset of the first draft
--------------------------------

The first olosh_buffer had 3.5 mV of systematic offset at tt. Its second stage
(xm6) sat in weak inversion and the mirror output device (xm4) ran near
triode, so the two load devices did not carry equal currents.

Cause: a second stage sized without regard to the load's operating point.

Fix: xm6 at W 5 L 1 for moderate inversion at 3.5 uA, with an output sink of 7
units. The mirror's drains now sit 83 mV apart at tt (d1 1.111 V, d2 1.194 V at
vin 1.2 V), and xm4 is saturated. ``signoff run`` prints offset_mv from
hold_error at 0.39 mV at tt, 0.31 mV at ss_cold and 0.76 mV at ff_hot at vin
1.2 V. The worst of 10 mismatch samples is 3.4 mV (ff_hot, sample 8), and
error_mv stays within 3.74 mV.

Buffer bandwidth
----------------

The first compensated buffer crossed unity gain at 174 kHz with little margin.
The mirror pole (load gate capacitance over the load's gm) sat near the
crossing.

Cause: too little gm in the mirror load for its gate capacitance.

Fix: load W 7 L 15 (105 um² each, for matching), Cc 3.5 pF of MIM (42 um
square) and Rz near 85 kOhm of res_high_po at w 0.35 l 90, placing the zero
near the output pole. In ``signoff run`` the loop bench gives a unity-gain
frequency of 415 kHz at tt, 353 kHz at ss_cold and 476 kHz at ff_hot (vin
0.9 V), and worst phase margins over vin 0.9, 1.05 and 1.2 V of 68.1, 76.1
and 61.8 degrees. The bench loads OUT with 10 pF and with the hold switch and
input gate cells in hold, as the core does.

Loop bench copies coupled through NBIAS
---------------------------------------

The loop bench runs two copies of the follower for Middlebrook's voltage and
current injections. With one bias shared between them, the injection into one
copy moved NBIAS and so the other copy's tail, and the bench printed a false
56 degrees at tt.

Cause: a shared bias node between the two measurement copies.

Fix: each copy has its own olosh_bias.

Bias core and start-up
----------------------

Several drafts of olosh_bias missed:

- With the resistor and the K units on the PMOS side, the core ran at 1.8 to
  2.5 times nφT·lnK/R, because the pfet_01v8_lvt units were not in weak
  inversion. The core now has nfet_01v8 units at W 8 L 2 (inversion
  coefficient near 0.1 at 0.25 uA) with K = 8 and 290 kOhm of res_high_po. The
  started current is 1.18 to 1.21 times nφT·lnK/R over the three corners.
- A single long pfet_01v8 pull-up as start-up kept drawing 0.54 uA after start
  and did not start the core at ss, -40 C. It became a chain of 8 pfet_01v8 at
  W 0.42 L 15 with their gates on na, sensed by a copy of xn1 and driving a
  small injector onto pb.
- A start-up sense on NBIAS was lifted by leakage in the zero-current state at
  ff_hot, so it released the injector too early. The sense is now a copy of
  xn1 on na.
- A chain of 5 devices drew 97 nA after start at ff_hot. With 8 it draws
  18 nA at tt and 60 nA at ff_hot, still above the plan's 50 nA line, and
  inside the supply row (5.62 uA at tt).
- The startup bench rang by several percent from point to point with
  trapezoidal integration, which defeats a 2 % band. It runs with
  method=gear.

Row startup gives 85.7 us at tt, 104.0 us at ss_cold and 85.2 us at ff_hot,
mostly the 100 us supply ramp. A bias with its start-up injector's gate on VSS
still starts on the ramp at every corner, through the lag of pb behind VDD, so
the ramp alone can't show start-up. The bench therefore also releases a second
bias from its zero-current state on a steady supply (row dead_start: 2.6, 3.6
and 1.6 us). With the injector's gate on VSS that copy stays dead at tt and
ss_cold, but leakage starts it at 35.6 us at ff_hot. These slip trials were
hand edits of a copy, not yet a planted fault.

Supply current rang with trapezoidal integration
------------------------------------------------

With ngspice's default trapezoidal integration, the supply bench's i(vdd)
alternated from point to point between about 11.5 uA and -0.3 uA while the
input gate was closed. The time average was right (5.62 uA at tt), but the
waveform was not.

Cause: trapezoidal ringing on a source current.

Fix: the supply bench runs with method=gear, as the startup bench does. The
current is then smooth at 5.618 uA through the sample and the hold, and
idd_ua is unchanged (``signoff sim signoff/olosh.toml supply --corner tt``).

Less-than in ngspice's control language
---------------------------------------

``let pair_vds_v = (v_d1 < v_d2) * ...`` in hold_error's control section did
not compare. ngspice took ``<`` as an input redirection and the line failed.

Cause: shell-like parsing of control lines.

Fix: ``lt`` and ``ge`` in control expressions.

Unknown band of the clock bridge
--------------------------------

The first system bench gave its adc_bridge an in_low below its in_high.
Between them the digital input is unknown, and Icarus behind d_cosim saw an
edge into and out of the unknown state, so the sequencer counted two rising
edges per clock period and the phases came out at half length.

Cause: an unknown state on clock edges.

Fix: in_low = in_high = vdd/2, with explicit 2 ns delays on the bridges.

Lead current read the sample edge
---------------------------------

The first lead_current_na read up to 255 nA. The peak was
the capacitive kick of the input gate closing at smp's rising edge, which ended
the window.

Cause: a window that included the edge it ended on.

Fix: the lead window ends 0.1 us before smp's rising edge. ``signoff run``
gives 0.12 nA at tt, 0.13 nA at ss_cold and 1.36 nA at ff_hot against the
project row's 100 nA, and tests/test_system.py holds the window's end.

Droop margin at the fs corner
-----------------------------

The kit's fs models give Mp nearly four times its ff off current, and the
fourth locked corner fs_hot (fs, 1.62 V, 125 C, res and cap low) found it. With
Mp at L 1.0 um the droop row's worst of 10 samples was 0.947 mV there (sample
8), against 0.288 mV at ff_hot. That meets the row's 2 mV but misses the
stretch row's 0.5 mV. At fs, 125 C, 1.62 V the hold switch cell conducts
271 pS, so 5 mV of offset leaks 1.41 pA of the 1.76 pA allowance, and the
buffer's offset (1.07 mV nominal at fs, 3.63 mV at sample 8) and not the
held-error budget sets the droop.

Cause: an Mp length chosen at ff, and a buffer whose systematic offset was
largest at fs.

We set the stretch row at fs_hot as the target and made three attempts. Each
figure is the worst of the locked 10 samples from ``signoff sim
signoff/olosh.toml droop --corner fs_hot --at vdd=1.62 --samples 10``
(125 C), on the schematic without wire loads, each on a copy of the project
with the change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Droop, worst of 10 (mV)
     - Other figures
   * - 1
     - Mp at L 1.5 um
     - 0.566 (missed)
     -
   * - 2
     - Mp at L 2.0 um
     - 0.456 (met)
     - 122.5 pS at fs, 125 C, 1.62 V (111 to 137 pS over 10 samples).
       Pedestal 0.76 mV at fs_hot, mp_lead 2.48 ns at ff_hot.
   * - 3
     - Mp at L 2.0 um, and the buffer's second stage at 5 uA with xm6 at
       W 7 L 1.5, the load's current density
     - 0.312 (met)
     - Nominal offset -0.01 to 0.20 mV over the four corners, against 0.31
       to 1.07 mV before. Worst phase margin 66.2 degrees (fs_hot) against
       59.6. Supply current 7.16 uA at tt.

The third attempt is the design. The offset came from the mirror's drains
sitting 116 mV apart at fs (d1 1.133 V, d2 1.249 V), because xm6 at W 5 L 1
ran at a lower current density than the load and so at a lower VSG. Giving
xm6 the load's density pulls d2 onto d1. A first try of that at 3.5 uA (xm6
at W 3 L 1, or W 5 L 1.5) nulled the offset to within 0.36 mV but cut the
phase margin at fs_hot to 54.2 and 52.6 degrees, because xm6's gm sets the
output pole. At 5 uA with W 7 L 1.5 both hold. Note that the sample draws
change whenever the netlist's instances change, so each attempt's 10 samples
are not the same dice. The pair and load went to four and two units a side in
the same change, for the common-centroid layout.

Later figures with wire loads and the extracted cells are in the README's
results.

Cc over 30 um
-------------

Cc was one cap_mim_m3_1 of 42 by 42 um. The kit's Magic generator draws no
side over 30 um and quietly clips it, which would fail the buffer's LVS.

Cause: a MIM sized without the generator's limit.

Fix: Cc is four 21 um units, in the schematic as in the layout, and the loop
bench was rerun with them (worst phase margin 66.2 degrees at fs_hot, above).

Wire loads
----------

The first figures had junction areas but no wiring capacitance. The undrawn
cells (olosh_input_gate, olosh_bias) now carry a capacitor to VSS on each
net, and olosh_core carries one on each net between cells, from an estimated
route length at 0.085 fF/um (met1 at 0.14 um over field, from the area and
fringe capacitance of the kit's Magic extraction rules). The drawn cells carry
none of their own, because their extraction replaces them. The largest are
6.8 fF on the bias's na and on OUT. Startup and dead start at tt moved by
under 0.2 us (85.5 and 2.6 us).

All of these loads went out of the schematics when the input gate, the bias
and the core were drawn: every bench that held them now holds an extraction
(Input gate, bias and core layout).

Layout
------

The hold switch, the hold capacitor and the buffer are drawn by one Magic
script each in layout/ (``make layout``), from the kit's own device
generators. Each has a configuration of kind analog of its own in signoff/,
where drc (KLayout's deck and Magic's full rules) and lvs pass, and the
whole-circuit rows simulate their extracted netlists (capacitance only).
doc/layout_*.png are rendered from the GDS by layout/render.py (``make
pictures``).

The drawn cells met these failures on the way:

- Magic's via1 type includes its metal border, so via1 painted as 0.15 um
  squares wrote no cut at all and Magic flagged the vias. It is painted at
  0.26 um.
- ``units microns`` made ``box values`` return microns, and the hold switch
  script's placement moved every device by half its width, with li.3, met1.2
  and nwell.2a errors. The script works in internal units.
- A label drawn on a contact moved from metal1 to the contact layer, and the
  port went with it. Labels sit on plain metal.
- The generator places a snake resistor and a MIM array off the box's
  corner. Rz landed 0.27 um off and Cc about 24 um off, over the pair's
  routing, with li and capm.8 errors and an LVS short onto INP. Each such
  device is now generated at the origin and moved to its place by its
  bounding box.
- Lone met3 pads of 0.4 um in the buffer's via2 and via3 stacks failed
  met3.6 (area). They are 0.5 um square.
- Rz as three snake legs of l 30 extracted as l 86.1, because the bends count
  for less than their drawn length. Legs of l 31.3 extract as 90.0.
- A metal1 pad around the tie gate's contact missed met1.5 by 0.03 um and was
  widened.

Results of the cells' own configurations (``signoff run signoff/CELL.toml``,
extracted):

- olosh_hold_switch, 10.9 by 5.1 um: HOLD leakage at 5 mV worst 0.632 pA at
  fs, 125 C, 1.62 V, as on the schematic. HOLD couples 0.089 fF to gp,
  0.18 fF to MID and nothing else over 0.13 fF. Fault well_strap (Mp's n-tap
  on VDD) is caught by lvs.
- olosh_hold_cap, 84.6 by 78.8 um: 10.51 pF at tt and 9.31 pF at cap low
  (see below).
- olosh_buffer, 100.0 by 59.3 um: offset within -1.62 and +1.41 mV over 10
  samples at every corner, and 0.06 to 0.32 mV nominal. The plan's nine sinks
  became twelve, because the second stage now runs at 5 uA. With fault
  pair_width the offset is -82 to -128 mV, more than the plan's 60 to 80 mV,
  because the 0.42 um units also have a higher threshold. That copy also
  fails drc, where the narrow units share diffusion with wide ones, which
  does not matter to the row that catches it.

Input gate, bias and core layout
--------------------------------

The input gate and the bias are drawn by their own scripts, and
layout/olosh_core.tcl places the five cells' GDS as subcells and wires them
with painted boxes. signoff/olosh_input_gate.toml, olosh_bias.toml and
olosh_core.toml run drc, lvs and their rows on the extraction. Failures met
on the way:

- The bias array's left half was more than 15 um from any p-tap (LU.2): its
  only taps were the VSS rail and a strap at the right. A strap now runs at
  the array's left too, and a tap row over the top dummies; the array moved
  0.6 um right to make room.
- The right strap's tap stopped 0.1 um above the rail's tap (diff/tap.3). It
  now runs into the rail's tap.
- The new tap row sat 0.13 um from the top dummies' poly contacts
  (licon.9 with psdm.5a). It moved up 0.3 um.
- The core's first LEF had no pins. Its port labels were points, and a GDS
  read keeps only labels with an area as ports. Each pin is now a box the
  width of its strip, 0.4 um deep from the edge.
- The coupling measurement found no net HOLD in the core's flat extraction,
  which names nets as the schematic spells them (hold). It matches names
  without case, as SPICE does.
- With the whole core extracted, the droop_stretch row was still reported
  "met on the schematic", because the benches' two kit inv_1 drivers had no
  layout. They now get the kit's own drawn inv_1, extracted like the rest.

The HOLD net's worst coupling is 0.0937 fF to gp, against 0.1 fF. Of that,
about 0.089 fF is inside olosh_hold_switch, between Mp's drain contact and
its own gate fingers; the core's wiring adds about 0.004 fF. It moves HOLD
by about 0.094 fF times 1.8 V over 10 pF, 17 uV, on each edge of gp.

Extracted MIM capacitance reads high
------------------------------------

The extracted olosh_hold_cap reads 10.51 pF at tt against 10.00 pF on the
schematic. Of the 503 fF more, about 457 fF appear with the generator's bare
4 by 4 array, 28 fF a unit, which is metal4 over metal3 inside each unit.
The MIM's top plate screens that field and the kit's MIM model already
counts the plate, so this is counted twice. Our own joins add about 46 fF.

Cause: Magic's extraction rules for the kit count metal4 to metal3 where the
MIM lies between them.

Effect: every extracted row sees about 4 to 5 % more hold capacitance than
the silicon would. From the units' area and the rule's coefficient, 16 ×
17.53 × 17.53 um² × 84.03 aF/um², the area term alone is 0.413 pF, computed
by hand. At cap low that leaves 8.90 pF, 1.1 % above the 8.8 pF of the
capacitor's own row, while the row prints 9.31 pF. The droop rows read
about 4 % low. We have not mended the extraction rules; the README and the
datasheet give the droop and the hold capacitance both as extracted and
with the 0.413 pF taken out.

Channel model and the tie gate's drop
-------------------------------------

The first channel model integrated G times the buffer's offset (OUT minus
HOLD, from hold_error) on C_HOLD. At fs_hot, 125 C, 1.62 V it gave 0.0290 mV
of droop over 10 ms against 0.0187 mV from the transistor droop deck, 55 %
high (``signoff sim signoff/olosh.toml model --corner fs_hot --at
vdd=1.62``). Only the 50 uV floor of the model row let it pass.

Cause: in use the source collapses to 0 V in hold, and the input gate leaks
from MID into it. That current flows from OUT through the tie gate, so MID
sits below OUT and Mp sees less than the buffer's offset. The plan estimated
the drop at 20 uV. At fs_hot, 1.62 V it is 77 uV, a third of the nominal
offset of 0.219 mV.

Fix: a block deck, benches/tie_drop.sp, holds OUT and HOLD at 1.2 V with the
source at 0 V through 20 kOhm and prints OUT minus MID. The model takes it as
V_TIE_DROP and integrates G times the offset less the drop. The same run then
gives 0.01878 against 0.01867 mV. With the two first mismatch samples
(``--samples 2``, offsets of -0.93 and 1.58 mV) the droops are -0.135 and
0.215 mV from the model against -0.150 and 0.231 mV from the transistors, an
agreement figure of 0.30 and 0.27 against the row's 1. Note that the drop
lowers the droop when the offset is positive and adds to it when the offset
is negative.

One fifth of the current
------------------------

Every branch now runs at a fifth of its first current: two bias branches of
0.05 uA, 0.1 uA out of the bias into NBIAS, a 0.2 uA tail and a 1.0 uA
second stage at tt. The supply row went from 7.16 to 1.43 uA at tt.

Bias. Twenty res_high_po units of w 0.35 l 72 (about 1.45 MOhm at tt) in
place of four set the branch; K, the NMOS array and the PMOS mirror are
unchanged. The start-up took six attempts, all simulated on the schematic
with ``signoff sim signoff/olosh_bias.toml startup --corner C --schematic``
(some with a scratch copy of the bench, not kept):

1. The old chain of eight W 0.42 L 15 pfets with gates on na now carries
   0.49, 0.09, 0.97 and 0.31 of a branch at tt, ss_cold, ff_hot and fs_hot.
   The core is five times weaker and na sits lower, so the chain is as
   strong as a whole branch at ff_hot.
2. The chain fed from pb instead of VDD carries 0.07 of a branch at ff_hot,
   but its current leaves through xp2 and is copied into the output, 16 %
   high at ff_hot, outside the bench's started window.
3. A diode level shift in the xn1 branch, gating the chain, left the ss_cold
   ramp dead for 0.3 to 1.3 ms.
4. A chain of 96 devices (1,440 um of channel) meets the ratio (0.045,
   0.016, 0.074, 0.022), but its 5.1 pF of gate on na stretches the ramp
   start to 252, 119, 256 and 201 us.
5. The same chain gated from a small copy of na starts dead copies in 3 to
   5 us, but the ramp couples the copy's node up and ss_cold never starts.
6. A latch: xp5 in series with the old eight-device chain, cut off by q once
   xp6, a small copy of xp2, charges q; xn6 holds q low while st is high.
   The start-up then draws only leakage. Without a capacitor on q the ss_cold
   ramp started at 257 us, because xp6's well junction coupled q up with the
   supply and set the latch before the core ran. A 130 fF MOS capacitor on q
   (xc1) fixed it (116.6 us).

The latch then had a second DC solution with the core dead: q at VDD, the
chain cut off, and the core left to start on its own leakage. At the four
corners the bench found the other solution, but at ff 45 C the dead copy
did not start in 500 us, and at fs 65 C it took 279 us. An nfet leaker on q
(W 10 L 0.5) fixed ff but not fs, where the lvt xp6 leaks 1.9 nA with pb at
VDD and the nfet 85 pA. The leaker is now xp7, an lvt pfet like xp6, off,
with source, gate and well on q, and three times xp6's W/L, so it leaks about
three times what xp6 leaks from a dead core at every corner and temperature.
With a nodeset that starts the solver at the latched state, every dead copy
still resolved to st high at tt, ss_cold, ff_hot and fs_hot at -40, 25, 45,
65, 85, 105 and 125 C, and started in 2.6 to 10.3 us. Running, xp7 leaks
4.05 nA at fs_hot and 1.8 nA at ff_hot (0.05 and 0.02 of a branch) against
xp6's copy, which holds q within 30 mV of VDD there; at tt it leaks 1 pA.

Row startup_chain reads the chain's current as a fraction of a branch from
the sense copy's drain: xn4 copies xn1 in weak inversion, so at a drain
voltage V it sinks 1 - exp(-V/phiT) of a branch. It is 1.6e-4 at worst
(ff_hot, extracted), the chain cut off; the latch's leakage above is not in
that figure.

A review of the design at a fifth of the current (design review, R27 and
R28) ran the startup bench with ten mismatch samples. Read through one
W 1 L 4 unit mirror of NBIAS, as the bench then did, the started bias lay
up to 1.33 times the estimate at tt, ss_cold and ff_hot and 1.47 times at
ff, 1.98 V, -40 C, outside the 30 % window, so no startup figure was
printed. The unit mirrors are now in weak inversion and spread about 10 %
a sample; the core itself spreads much less. The bench now reads the
cell's own supply current through a 0 V source at its VDD pin, four
branches through the PMOS mirror: 0.93 to 1.14 of the estimate over the
four corners with ten samples and 1.01 to 1.18 at ff, 1.98 V, -40 C
(``signoff sim``, extracted). The buffer's tail and sinks keep the units'
spread; no row misses with it.

The same review forced the latch set on a dead core (q at VDD, st at 0) on
a steady supply. It restarts only by leakage through xp5, st and xn6:
2.6 to 3.2 ms at tt and ss at -40 and 27 C, and not within 2 ms at some
cold points (schematic). That state is not a DC solution at any corner
from -40 to 125 C, and no supply dip, step or ramp tried left the latch set
with the core dead, so it is written down and not mended.

The crossing ff_high_cold (ff, 1.98 V, -40 C) printed no startup figure in
the first crossings run: the bias started at 1.32 times the bench's estimate
2·n·phiT·ln(K)/R, outside its 30 % window. The estimate took n = 1.2 from
the first design. At 0.05 uA a branch, n fitted from the core's own resistor
drop is 1.25 to 1.33 over the corners and crossings, so the bench now takes
1.29; the window is unchanged.

Buffer. The pair, the load, the sinks and Cc keep their sizes. Rz rises five
times to res_high_po l 450 (about 425 kOhm), drawn as fifteen folded legs,
and the second stage xm6 becomes two W 3.5 L 2 fingers. Failures met:

- Fifteen legs of l 31.8 failed lvs (L 474.66 against 450): fifteen legs
  lose 2.34 um at their bends in all, not the 3.9 um that three legs lost.
  Legs of l 30.156 read L 450 in lvs and 451.2 in the extraction.
- xm6 at the load's current density as one W 7 L 1.5 device nulled the
  schematic's offset to 0.01 to 0.21 mV, but the drawn fingers gave 0.12 to
  0.83 mV (fs_hot, 0.9 V). The schematic's W 7 falls in the kit's model bin
  for W of 7 um and more, the drawn W 3.5 fingers in the load's. A sweep of
  two W 3.5 fingers (nominal offset at 0.9 V, tt/ss_cold/ff_hot/fs_hot, mV)
  gave 0.21/0.15/0.68/1.53 at L 1.3, 0.12/0.08/0.40/0.82 at L 1.5,
  -0.005/0.003/-0.004/-0.034 at L 2.0 and -0.26/-0.21/-0.51/-0.89 at L 3.0.
  L 2.0 is kept: -0.093 to +0.003 mV on the extraction at every corner.
- With the new Rz and the old 0.5 uA bias the zero sits well below the
  crossing, and the margin was 54.1 to 58.5 deg. Buffer and bias must change
  together.

The load moves toward weak inversion as the design review's R25 said: its
gm/Id rose from 8.4 to 13.7 /V and its gm from 0.38 to 0.56 of the pair's,
and the offset sigma over 40 schematic samples at tt from 1.02 to 1.21 mV.
We accept the rise. Keeping the load's inversion level at the same area
needs about W 1.6 L 33, beyond the kit's pfet_01v8_lvt models (L up to
20.2 um), so it would take stacked units, with a lower mirror pole. Every
row that the offset sets keeps its margin: droop's worst is now 0.279 mV
(fs_hot) and held error's 1.72 mV (ff_hot), extracted core, ten samples.

Supply rejection and noise benches. benches/psrr.sp and benches/noise.sp
hold the core in hold at 1.2 V. Two failures met while writing them:

- HOLD has no DC path in hold, so the ac and noise analyses need a bench
  resistor to set it. At 1 POhm, HOLD sat at 0.42 V, because the buffer's
  offset across Mp's leakage and the junctions' gmin outweighed 1e-15 S.
  At 100 GOhm (corner 0.16 Hz with 10 pF) it sits at the input, and each
  bench prints no figure unless HOLD is within 10 mV of it.
- meas rounds to about seven digits, so the step response read as the
  difference of two 1.2 V readings came out in whole microvolts. The deck
  subtracts the two cores' waveforms first.

At a fifth of the current the output noise from 1 Hz to 100 kHz rose from
32 to 38 uV rms to 60 to 71 uV rms, over the stretch row's 50 uV, and the
rejection at 100 kHz fell from 11.8 to 15.6 dB to 5.7 to 6.8 dB, under the
stretch row's 20 dB. The buffer's unity-gain frequency fell from 361 to
486 kHz to 96 to 148 kHz over the corners (loop bench, vin 1.05 V), so its
whole white-noise band (now about 180 nV/rtHz at tt) lies inside the
integration band, and the loop has no
gain left at 100 kHz to reject the supply. Both rows are stretch rows and
stay printed as missed. More Cc would lower the noise (its integral scales
as kT/Cc) at the cost of area and slew.

Offset trim
-----------

The trim steers unit currents between d1 and d2, the first stage's two
nodes, so that one step moves near 0.15 mV at the input at 125 C. At 0.1 uA
a side that is a unit near 0.17 nA, a few hundred times a junction's
leakage at 125 C, and that set the design. Figures below are from ngspice
decks on the buffer's schematic alone, a follower from an ideal 0.1 uA bias,
all 63 codes in one run, nominal devices; not from signoff.

- An R-2R ladder of pfet_01v8_lvt W 0.42 L 15 units with gates on d1 (32
  units for two ladders) did not divide by two: branch ratios 1.81, 1.89,
  1.95, 2.00 from the least significant end at tt, 27 C, and 1.74 to 2.00
  at 125 C. Cause: in BSIM the series units' body effect and their
  subthreshold slope do not make a pseudo-resistor, so the ladder's
  superposition fails. Fix: no ladder; binary groups of identical units.
- A reference unit of W 0.42 with gate on d1 gave 0.109 to 0.199 of a load
  unit's current across corners at 125 C (tt 0.153), and the step moved
  from 0.105 to 0.20 mV. Cause: the lvt pfet's narrow-width shift differs
  by corner. Fix: four W 1 L 20 in series (0.274 to 0.308 of a load unit),
  into a diode of 26 nfet units; the step now lies within 0.152 to 0.169 mV
  at 125 C at tt, ss, ff and fs, 1.62 and 1.98 V (0.123 mV at tt, 27 C).
- Steering pfets of regular threshold did not turn on at ss, 1.62 V, -40 C,
  where d1 sits at 0.89 V: the trim did nothing there. lvt steering pfets
  turned on, but off they leak: their gate can rise only to VDD, 0.23 V
  over a source near VDD at ff and fs, 125 C, so each off switch passed
  about 30 pA for the 3 mV between d1 and d2, and code 0 moved the offset
  by +0.46 mV at fs, 1.98 V. A shared node that the sign switched to d1 or
  d2 also carried its twelve diffusions' leakage (92 pA at tt, 125 C),
  0.09 mV between the codes +0 and -0. Fix: nfet switches, which cascode
  each group onto its side: an on switch's source sits a Vgs under VDD, so
  an off switch's gate is a volt under its source. Magnitude steers set a's
  groups between two nodes p and n, set b sits on n, and the sign crosses p
  and n onto d1 and d2. Each group's node still has the junctions of its
  own units, which scale with the group, and of two switches, which don't:
  on the buffer alone group ratios were then 1.98 to 2.00 at 125 C (1.75 at
  the least significant end with four switches a group); on the core's
  schematic at tt, 125 C the trim bench found 1.92 to 1.99.
- With units of W 0.42 L 8 (5.7 % a unit at 125 C, fs, 40 draws) two of
  eight mismatch samples at fs, 1.62 V, 125 C had a negative step (-0.015
  and -0.007 mV), at the top group's turn and where the sign swaps set a
  for set b. Fix: units and diode of W 1 L 8 (2.5 %): the smallest step
  over the same eight draws is 0.044 mV, the largest 0.187 mV.
- Set b first sat on n with no switches, while each of set a's groups
  carried the junctions of its two switches; at magnitude 0 those ten
  diffusions sat on p, and the sign swapped them between d1 and d2: codes
  +0 and -0 differed by 63 uV (trim bench on the core's schematic, tt,
  125 C) and the step from -1 to 0 was the smallest, 0.107 mV. Fix: set b in
  the same groups, each with a twin pair of switches, one on n and one off
  to p; the two steps next to 0 are now equal on the buffer alone.
- Row trim_droop as first written, with samples and no corners, ran at tt
  alone, never at fs_hot, where a trim found cold fails (design review,
  R23). Fix: the row names all four corners, as the droop row does.
- signoff took the trimmed droop at tt, about 1 uV, for a figure missing
  its unit's prefix. Fix: the trim bench lists droop_mv under as_printed,
  as the droop bench does.
- Drawn first with the array's dummies tied to gt on every terminal, the
  extracted trim stepped 0.050 to 0.062 mV at 125 C against 0.155 on the
  schematic (``signoff sim signoff/olosh.toml trim --corner fs_hot``): the
  flat extraction merged the dummies into one device with 356 um of
  diffusion edge on gt, whose leakage took about two thirds of the 4.7 nA
  reference. Removing that one device from the extracted netlist by hand
  gave 0.155 mV again. Fix: dummies on VSS, every terminal.
- The extracted search did not settle in 20 us a code: the readings moved
  up to 108 uV between 20 and 40 us (5 uV allowed), at the codes where the
  large groups switch. Cause: each switching group kicks gt, the units'
  shared gate, through the units' drain capacitance and about 50 fF of bus
  wiring, and gt, a few picofarads fed by 4.7 nA, recovers over tens of
  microseconds. Fix: group buses drawn only where used and spaced, a VSS
  metal1 sheet over the gates, gt's buses joined on metal4, TRIM brought
  straight down from the top edge, and 40 us a code in the search deck. The
  trim is static in use, so only a code change waits for it.
- The core's TRIM lines first started over the buffer's load, where TRIM0
  coupled 4.6 fF to d1; drc and lvs could not see it, the extraction's
  coupling list did. Fix: they start at the buffer's edge. TRIM5 still
  couples 1.08 fF to d1 against 0.11 fF to d2; it is static.
- Contacts on the W 0.42 switch rows were first drawn 0.06 um tall, so Magic
  cut none: drc passed and lvs found the switches open. Fix: a 0.17 um
  minimum cut. A group line's via pad later touched the array's tap ring,
  shorting gb4 to VSS, which only lvs caught; the array moved 0.3 um down.

Open points
-----------

- At a fifth of the current the buffer's tail is about 0.135 uA at ss_cold
  (schematic), so the 0.3 V step of the acquisition row slews for several
  microseconds; the row still settles to 5.4e-5 mV by 50 us.
- Fault startup_dead (the injector's gate on VSS) is caught by row
  dead_start at tt and ss_cold, where the dead bias never starts. At ff_hot
  and fs_hot leakage starts it within the row's 200 us (84 and 57 us), so a
  start-up that fails only hot would pass.
- The start-up latch's own leaker (xp7) draws up to 4.05 nA at fs_hot once
  the core runs (schematic), 0.05 of a branch. Row startup_chain reads only
  the chain, so it does not show this.
- Supply rejection at 100 kHz (5.7 to 6.8 dB) and output noise from 1 Hz to
  100 kHz (60 to 71 uV rms) miss their stretch rows at a fifth of the
  current (One fifth of the current).
- The core's top right, empty since the bias grew, now holds the buffer's
  trim; the floorplan was not otherwise redone.
- With the trim, row acquisition's error 50 us after the step rose from
  3.1e-6 to 1.4e-3 mV at tt (extracted, limit 0.5 mV). Its cause was not
  traced; the trim's shared gate gt, which recovers over tens of
  microseconds, is the likely path.
- The trim is found and judged at 125 C only. At 27 C the same code leaves
  about a fifth of the cancelled offset, which no row judges.
- Row offset of signoff/olosh_buffer.toml has its worst sample at +3.60 mV
  against ±4 mV (ff_hot, vin 0.9 V, sample 7) with the trim drawn: the
  buffer's 159 devices give the extraction another device order and so
  other draws. The same draw sits near +3.5 mV at every corner; no
  schematic run of that sample was made.
- The refresh records (``make records``) with fs_hot's 125 C parameters and
  the droop row's ten mismatch samples meet ±12 mV untrimmed at interval 11
  (worst -7.86 mV) and miss it at 12 (-15.0 mV); trimmed hot they meet it
  at interval 14 (worst -7.25 mV) and miss interval 15, the stretch, on
  sample 3 (-15.2 mV), where the trim's residual offset (-0.068 mV) and
  the tie gate's drop (0.158 mV) add to 0.23 mV across Mp. An untrimmed
  part near 3 sigma of the buffer's offset leaves ±12 mV before interval 11
  ends, and no untrimmed hold longer than 10 ms is characterised beyond the
  ten samples. The datasheet limits the trimmed hold at 125 C to
  interval 14. The model's droop on the trimmed samples is 0.015 to 0.28
  of its allowance from the transistors', and untrimmed 0.002 to 0.79
  (23 % high on sample 8); the records rest on the model (datasheet,
  Refresh).
