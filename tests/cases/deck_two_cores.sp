* a deck that includes the core twice
.include ../circuit/olosh_core.spice
.include ../circuit/olosh_core.spice
.end
