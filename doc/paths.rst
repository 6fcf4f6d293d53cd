Timed paths
===========

The paths bench holds whole paths of the written library to 10% against transistor-level runs (spec row
``path_error``, the architecture's Verification table). It times chains of the library's cells, each
stage joined to the next by an RC wire, with OpenSTA on the corner's Liberty and a SPEF file of the
wires, and simulates the same chains in ngspice with every R and C of that SPEF file as an element.
No corner of the locked limits is a training point, so every path is timed at points that the fit
never saw. ``amtis paths-bench`` is the bench's command; signoff runs it at every corner of
``signoff/sample.toml`` (CI) and of ``signoff/lpflow.toml`` (full library).

Description
-----------

``benches/paths/sample.toml`` and ``benches/paths/lpflow.toml`` give the bench's wires and chains.

A wire kind ``[wire.NAME]`` is an RC ladder of ``segments`` equal sections. Each section holds its share
of the resistance in series and of the capacitance to ground at its far node. Its values per um
(``ohm_per_um``, ``ff_per_um``) and its ``length_um`` are given with the layer that they stand for. The
values per um are those of the sky130hd platform of OpenROAD-flow-scripts (``set_layer_rc`` in
``platforms/sky130hd/setRC.tcl``).

==========  =======  ==========  ========  ===========  ========
wire        layer    length      sections  R            C
==========  =======  ==========  ========  ===========  ========
li1_20      li1      20 um       2         1435.2 ohm   3.00 fF
met1_100    met1     100 um      3         89.29 ohm    17.24 fF
met1_200    met1     200 um      4         178.58 ohm   34.48 fF
met2_500    met2     500 um      5         446.45 ohm   68.12 fF
met2_1000   met2     1000 um     6         892.9 ohm    136.23 fF
==========  =======  ==========  ========  ===========  ========

A chain ``[[chain]]`` has a name, an ``input_transition`` (ns, in the library's slew units), a ``load``
(pF at the far end of the last wire) and its ``stages``. A stage names a cell, the input it is entered on
and the wire that its output drives. The stage leaves on the output of that input's arc in the cell
description, and the arc's side inputs are held at their levels (a constant in the Verilog, a source in
the deck). The chain's input port drives the first stage's pin directly, so that net has no wire. The last
wire ends at the output port, where the load sits. A chain takes only unate arcs, and the edge at its end
follows from the senses of its stages.

================  ==============================================================  ==========  ======
chain             stages (wire after each)                                        input       load
================  ==============================================================  ==========  ======
iso_a             inputiso1p_1 A (met1_200), clkinvkapwr_2 (li1_20),               0.1 ns      10 fF
                  clkinvkapwr_2 (met2_500), clkinvkapwr_2 (met1_100)
iso_sleep         inputiso1p_1 SLEEP (met1_100), clkinvkapwr_2 (met2_500),         0.3 ns      20 fF
                  clkinvkapwr_2 (li1_20), clkinvkapwr_2 (met1_200)
aon_ls            clkbufkapwr_8 (met2_1000), clkinvkapwr_2 (met1_200),             0.2 ns      30 fF
                  lsbuf_lh_isowell_4 (met2_500)
isobuf_a          isobufsrc_4 A (met2_1000), clkbufkapwr_8 (met1_200),             0.2 ns      30 fF
                  clkinvkapwr_2 (met1_100)
isobuf_sleep      isobufsrc_4 SLEEP (met1_200), clkinvkapwr_2 (li1_20),            0.1 ns      50 fF
                  clkinvkapwr_2 (met2_500)
================  ==============================================================  ==========  ======

The CI sample runs iso_a and iso_sleep; the full library runs all five, so every combinational arc of
the written cells is timed, each at a rising and a falling input. isobufsrc_4 stands in chains of its
own, so a corner that leaves it out still times clkbufkapwr_8 and lsbuf_lh_isowell_4. inputiso1p_1 is X = A | SLEEP, so its
SLEEP to X arc holds A low, as the cell description's arc does. The issue that asked for the bench wrote
"through SLEEP (A high)", under which X stays high whatever SLEEP does; the chain follows the cell.

At each corner
--------------

``amtis paths-bench DESCRIPTION --lib DIR --out OUT --name CONFIG`` reads the corner from signoff's
environment (``SIGNOFF_CORNER``, ``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``) and works in
``$SIGNOFF_DIR``. A chain whose cell the corner's library ``DIR/CORNER/amtis_lpflow__CORNER.lib`` leaves
out is printed as not timed, with the pending row ``CONFIG:liberty:CELL/CORNER/present`` or
``*:liberty:CELL/CORNER/present`` that lets the cell go; without such a row the bench fails, and it
fails when no chain is left. For each chain that is timed:

1. ``path_CHAIN.v`` is the chain as a gate-level Verilog module and ``path_CHAIN.spef`` the SPEF file of
   its wires (``*C_UNIT 1 FF``, ``*R_UNIT 1 OHM``), one ``*D_NET`` a wire.
2. OpenSTA runs ``path_CHAIN.tcl``, generated from ``benches/paths/chain.tcl``: ``read_liberty``,
   ``read_verilog``, ``link_design``, ``read_spef``, a virtual clock with the input delay at 0,
   ``set_input_transition`` and ``set_load``, ``report_parasitic_annotation -report_unannotated``, and
   ``report_checks -rise_from`` and ``-fall_from`` the input to the output as JSON. OpenSTA's default
   delay calculator (``dmp_ceff_elmore``) is kept, as a flow would run it. Any line of the log that
   starts with "Warning" or "Error", in any case, fails the bench, as do a non-zero exit, a Tcl error,
   a driver without parasitics other than the input port, and a report that is not one path ending at
   the output port.
3. The chain's circuit ``path_CHAIN.cir``, generated from ``benches/paths/chain.cir``, includes
   ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and holds every R and C that ``amtis`` reads back from
   the same SPEF file. A line of the SPEF file that does not parse fails the bench, and so do a coupling
   capacitor, a missing unit and a file that ends inside a net.

Then one ngspice session, with the kit's initialisation (``ngbehavior=hsa``, ``ng_nomodcheck``), loads
every chain's circuit and runs one transient a chain at a 1 ps maximum step. The input rises from 0.1 ns
and falls after four times OpenSTA's longer arrival (at least 2 ns), each a straight ramp whose full
swing lasts slew x derate / (upper - lower threshold). The delay runs from the input's crossing of its
threshold to the end's crossing of its own, and the end slew from the lower to the upper slew threshold
divided by the slew derate, the thresholds those of the kit's Liberty for the process. The measurements of
the falling input start 10 ps before its ramp, so none takes a crossing of the rising one. A failed
measurement or ngspice error fails the bench.

The bench prints a line a chain and edge, then ``worst_pct`` (the arrival error largest in magnitude,
OpenSTA minus ngspice over ngspice, over every chain and edge), ``worst_slew_pct`` (the same for the end
slew) and ``paths``, and writes ``OUT/CORNER.csv``. ``path_error`` bounds ``worst_pct`` at 10%; the end
slew is reported and not bounded. ``make report`` and ``make report-library`` give every corner's rows in
the library report's paths table.

Tests
-----

=====================================================  ==============================================================
test                                                   holds
=====================================================  ==============================================================
``Paths.WorstOfEitherOrder``                           the worst pick by magnitude, two unequal values in both orders,
                                                       the earlier of equals, an empty list
``Paths.NegativeErrorLargerThanPositiveIsWorst``       -8% is worst against +6% and +3%, and the sign of each error
``Paths.SampleDescription``                            the sample's chains, their side inputs and end edges, a
                                                       negative-unate first stage, a non-unate arc refused
``Paths.LibraryDescriptionTimesEveryArc``              every combinational arc of every described cell but the latch
                                                       stands in a chain of ``benches/paths/lpflow.toml``
``Paths.DescriptionRefusals``                          an unknown cell, wire, arc or key, a missing or negative value,
                                                       a duplicate chain, no wire or chain, a garbled file, no file
``Paths.SpefReadBackGivesEveryWire``                   each net's resistors and capacitors of the written SPEF file
                                                       add up to its wire's R and C, in ohm and F
``Paths.SpefUnits``                                    PF and KOHM units
``Paths.GarbledSpefFails``                             a value that is not a number, a missing field, a coupling
                                                       capacitor, an unknown keyword, a missing or unknown unit, no
                                                       ``*SPEF`` line, an unfinished net, a negative resistor
``Paths.StaLogReading``, ``Paths.StaReportReading``    warning and error lines, the unannotated drivers, a report of
                                                       no path, two paths, another end, a zero slew or garbled JSON
``Paths.CsvReadBack``                                  the bench's CSV read back; a missing end line, a wrong count,
                                                       no header and a short line fail
``PathsReport.ReadsEveryCorner``                       the report's table; a missing corner, a file of another corner
                                                       and no path_error item fail
``Sta.SampleChainTimesBothEdges``                      OpenSTA on the committed tt_025C_1v80 sample library
``Sta.LibertyMissingCellFails``                        the library without clkinvkapwr_2: OpenSTA's black-box warning
``Sta.GarbledSpefLineFails``                           a SPEF line OpenSTA cannot parse (``*CAPX``)
``Sta.WarningFailsTheBench``                           a SPEF net the design does not have: OpenSTA's warning
``Ngspice.OneSectionWireAgainstElmore``                one section of 1000 ohm and 10 fF from a SPEF file, driven by a
                                                       500 ps ramp: the 50% delay against R x C = 10 ps in closed form,
                                                       within 1%
``Ngspice.PathsChainAgainstSeparateDeck``                  chain iso_a from its SPEF file against
                                                       ``tests/cases/paths/iso_a_tt.sp``, written out apart, at tt,
                                                       1.80 V, 25 C: delays and end slews within 0.5%
``Ngspice.PathsBenchAtOneCorner``                      the whole bench at tt_025C_1v80; the inverter left out of the
                                                       library fails without its pending row, leaves no chain with it,
                                                       and a bench without signoff's environment fails
=====================================================  ==============================================================

OpenSTA reads a SPEF resistor whose value is ``abc29.76`` with no warning (a probe of this release), so
the bench's own reading of the SPEF file is what fails on such a line.

In a probe of this release on the committed tt_025C_1v80 sample library of commit ede76eb (before this
release's sample was rebuilt), the single section gave 10.0000 ps against 10.0000 ps in closed form, the deck
from the SPEF file and the deck written out apart gave 0.88818 ns and 0.88818 ns (rise) and 0.86801 ns and
0.86800 ns (fall), and the four paths of the sample came within 3.35% in arrival and 17.1% in end slew.
The largest slew errors are those of iso_a, whose last inverter is driven through met2_500: OpenSTA gave
0.125 ns at the end against 0.146 ns from ngspice, and with ``set_delay_calculator arnoldi`` 0.131 ns.
