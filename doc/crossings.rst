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

The table is from a run on the flat extraction of the whole drawn core, as
the whole-circuit rows see it. Its rows took 76 s on 8 cores. Earlier runs,
on the core with the input gate and bias as schematics with wire loads and
on the schematics alone, also met every row.

Every row was met at every crossing. The supply current row is printed only,
because the specification gives supply current at the typical corner alone.
It rises above 10 uA at ss, 1.62 V, 125 C with res low (10.52 uA) and at ff,
1.62 V, 125 C (10.17 uA), against 7.0 uA at tt, 1.62 V. The bias current is
PTAT and set by res_high_po, so it is highest hot with low resistance.

.. include:: crossings_table.rst

Not run here: mismatch samples at the crossings.
