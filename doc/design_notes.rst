Design notes
============

Hold switch leakage
-------------------

The droop row of the OLOSH specification allows 2 mV over 10 ms at 125 C.
On the cap-low MIM (8.84 pF at ff_hot) that is 1.77 pA on HOLD. In hold, Mp's
gate is at VDD and its source side and well follow OUT, so the leakage is Mp's
conductance times the buffer offset. The plan budgeted 134 pS for the channel
and expected an offset bound near 5 mV.

We ran Mp alone first (bench ``switch_leakage``, two fingers of 0.42 um at the
specification's L of 0.35 um, shared drain on HOLD, ``ad``/``as``/``pd``/``ps``
given). The figures are from the schematic, run by
``signoff sim signoff/olosh.toml switch_leakage`` with the kit's combined models:

=========================  ==========  ==================  ===================
Point (125 C)              G (nS)      Leakage at 5 mV     Offset bound (mV)
=========================  ==========  ==================  ===================
ff, 1.62 V                 6.32        34.4 pA             0.28
ff, 1.62 V, 10 samples     3.34-12.7   18.2-69.2 pA        0.14-0.53
tt, 1.62 V                 0.380       2.08 pA             4.66
ss, 1.62 V                 0.022       0.12 pA             80
ff, 1.98 V                 0.0041      0.022 pA            436
=========================  ==========  ==================  ===================

The current is subthreshold channel current. It falls by a decade for about
0.12 V of gate drive at ff, 125 C, and the gate is only 0.42 V above the source
at 1.62 V with a 1.2 V level. The drain junction is negligible in the kit's
model (5 fS, which is at this run's numerical floor, against 17 pS estimated
by hand in the review). Loading the kit
through its own ff sections gave the same picture at 1 mV of offset: 6.2 nS
from libs.tech/combined and 4.6 nS from the older libs.tech/ngspice models,
that is, bounds of 0.28 and 0.39 mV.

Width doesn't help. Two fingers of 0.6, 1.0 and 2.0 um gave 5.2, 5.9 and
12.9 nS at ff, 1.62 V, 125 C, because the narrow-width shift of the minimum
device is small. Length does. Two fingers of 0.42 um gave 0.40 nS at L 0.5 um,
0.10 nS at 0.8 um and 69 pS at 1.0 um. Conduction at ss, -40 C, 1.62 V with a
0.9 V input is no reason for L 0.35 um. There, with the gate at 0 V, two fingers
of 0.42 um measured 23 kOhm at L 0.35 um, 37 kOhm at 0.5 um and 78 kOhm at
1.0 um, which on 10 pF is 0.8 us or less against an 80 us sample. These
probes were separate ngspice runs of the same device and model files, not kept
as benches.

An untrimmed buffer can't hold 0.28 mV, let alone 0.14 mV, over corners and
mismatch. From the kit's mismatch, a pair's offset sigma is Avt·sqrt(2/WL), with
Avt 3.4 mV·um for the nfet_01v8 pair and 10.9 mV·um for the pfet_01v8_lvt load,
which counts at about 0.4 of the pair's gm. A total sigma near 0.1 mV, half the
variance each, needs about 4,700 um² per pair device and 7,800 um² per load
device. Even at a third of Cox·WL, as in weak inversion, the two load devices
put about 40 pF on the mirror node. With the 15 uS of gm that half of a 1 uA
tail gives, that pole sits near 60 kHz, far below the 0.4 MHz unity-gain
frequency that the acquisition row needs, and the supply row leaves no current
to move it. The plan's own buffer (40 um² pair, 100 um² load) has a sigma near
1 mV.

Off input-gate leakage adds to the offset when IN collapses in hold (second
review, case 1). Minimum lvt devices at ff, 1.62 V, 125 C with IN at 0 V and
MID at 1.2 V leak 0.28 nA (NMOS) and 0.96 nA (PMOS). Through a minimum lvt tie
gate of 16 kOhm that is about 20 uV, small against 5 mV but 7 % of the 0.28 mV
bound.

Cause: the specification fixes Mp at L 0.35 um, where the lvt device's
roll-off leaves only 0.42 V of reverse gate drive at 1.62 V.

Fix: none inside the specification. The cells are not built. The choices for
the next review are a longer Mp (L 0.5 um restores the plan's 5 mV bound at
ff; L 1.0 um gives about 25 mV), or an offset-cancelled buffer whose residual
offset stays under 0.14 mV over corners and mismatch. Either changes the
architecture and needs the design review before it is built.
