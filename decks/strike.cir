* amtis {{kind}} {{cell}} {{process}}
* generated from decks/strike.cir; charges, pulse times, loads and inputs are altered before every run
.option scale=1e-6
* Qcrit near 50 fF loads needs a tighter relative tolerance than the default 1e-3
.option reltol=1e-5
{{models}}
.include "{{netlist}}"
.param vsup={{vdd}}
.param tstrike={{strike_start}}

* supplies
{{supplies}}

* inputs, at the state that holds the struck output high
{{inputs}}

* one instance for each pulse, each with its own load and its own current source from the
* struck output to VGND; the charge (fC) and the pulse times (ps) are node voltages, so alter
* changes them with no reset
{{instances}}

* output capacitance instance, its struck output on a DC and AC source
{{capacitance}}
.end
