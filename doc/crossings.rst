Crossings
=========

The locked corners pair slow with cold and fast with hot. We ran every
transistor bench once more at the points of the specification's ranges that
they leave out, each with its nominal devices (no mismatch samples):

- tt at 1.62 and 1.98 V, 27 C;
- ss at 1.98 V and -40 C, and at 1.62 V and 125 C;
- ff at 1.62 V and 125 C, and at 1.98 V and -40 C;
- each ss and ff point again with its passives at the far side (ss with res
  and cap low, ff with res and cap high), named ``_far``.

The configuration is signoff/crossings/olosh_crossings.toml, outside the set
that CI runs. It takes the benches and cells of the whole-circuit
configuration and holds each bench's figure to the specification's limit at
the crossing's own supply and temperature. ``make crossings`` runs it and
types out the table below from the run's values.

The table is from a run on the flat extraction of the whole drawn core at
a fifth of the first design's current, as the whole-circuit rows see it.
Its rows took 249 s on 2 of 8 cores. Earlier runs at the full current (the
core drawn, or the input gate and bias as schematics with wire loads, or the
schematics alone) also met every row.

Every row was met at every crossing. The supply current, held here to the
project's 3 uA for every corner, is 1.03 to 2.16 uA, highest at ss, 1.62 V,
125 C with res low (2.12 uA there, 2.16 uA at ff, 1.62 V, 125 C). At the
full current the same points gave 5.15 to 10.52 uA, over the
specification's 10 uA at those two. The bias current is PTAT and set by
res_high_po, so it is highest hot with low resistance.

The first run at a fifth of the current printed no start-up figure at ff,
1.98 V, -40 C: the bias started, but at 1.32 times the bench's estimate,
outside its 30 % window (notes, One fifth of the current). The bench now
reads the bias cell's own supply current, and the start-up rows at the
crossings are 102.7 to 124.2 us from the ramp and 5.9 to 25.8 us from the
zero-current state.

.. include:: crossings_table.rst

Not run here: mismatch samples at the crossings.
