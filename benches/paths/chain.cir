* amtis path {{chain}} {{process}}
* generated from benches/paths/chain.cir by amtis paths-bench; every R and C of the chain's SPEF file
* is an element below, and the cells and models are those that signoff gives
.option scale=1e-6
.include "{{header}}"
.include "{{netlist}}"

* supplies at the corner's VDD, grounds and wells at 0 V, as the cell description gives them
{{supplies}}
* the chain's input: straight ramps, up from {{rise_at}} ns and down from {{fall_at}} ns
{{input}}
* side inputs held at their levels
{{ties}}
* the stages, in port order
{{instances}}
* the wires, from the SPEF file
{{wires}}
* the load at the far end of the last wire
{{load}}
.end
