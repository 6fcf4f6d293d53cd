* amtis bench {{cell}} {{process}}
* generated from decks/bench.cir; sources and loads are altered before every run
.option scale=1e-6
* a tight truncation tolerance keeps the 20%-80% edges of light loads within 0.25 ps of a 1 ps step
.option trtol=0.005
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.param vsup={{vdd}}

* supplies
{{supplies}}

* shared inputs of the row instances
{{inputs}}

* one instance for each load of a row
{{instances}}

* pin capacitance instance, on sources of its own
{{capacitance}}
.end
