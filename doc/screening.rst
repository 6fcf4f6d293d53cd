Screening and Qcrit
===================

``amtis screen CELL`` decides which factors the surrogate has to carry. It runs a 12-run Plackett-Burman design with fold-over, 24 runs, in a wide and a narrow variant, and measures at every run the rise and fall delay of each combinational arc and the critical charge (Qcrit) of the cell's strike node. The method is that of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations" (Ness, Hescott and Lilja), Section III for the design and eq. 1, and Section IV.A for the pulse shapes of eq. 2 and eq. 3 and the fit of eq. 4.

Design
------

The first row of the design is the Plackett-Burman generator for N = 12 (``+ + - + + + - - - + -``). Each of the next ten rows is the row above shifted one place to the right with its last value moved to the front, and the twelfth row is all minus. Fold-over appends the twelve rows negated. Columns 1 to 6 carry the factors and columns 7 to 11 are dummies.

======  =============  ===================  ===================  ===================  ===================
column  factor         wide low (-1)        wide high (+1)       narrow low (-1)      narrow high (+1)
======  =============  ===================  ===================  ===================  ===================
1       VDD            1.40 V               1.95 V               1.62 V               1.98 V
2       temperature    -40 C                125 C                22.5 C               27.5 C
3       input slew     20 ps                1 ns                 90 ps                110 ps
4       load           2 fF                 50 fF                9 fF                 11 fF
5       model corner   ss                   ff                   ss                   tt
6       strike pulse   I2 (eq. 3)           I1 (eq. 2)           I2 (eq. 3)           I1 (eq. 2)
======  =============  ===================  ===================  ===================  ===================

The factor table is one data table in ``src/screen/design.cpp``, each row naming its design column, and the run list is computed from it. ``build/screening/CELL.runs.csv`` holds the 48 runs (variant, run, VDD, temperature, slew, load, corner, pulse). ``tests/cases/screening_runs.csv`` holds the same list made by ``tests/cases/screening_runs.py`` from the construction above, labelled by reading each record against it, and ``Design.RunListMatchesCase`` compares the two exactly. Swapping two columns of an orthogonal design only renames them, so the effects cannot show such a swap, but the run list does.

Effects
-------

The effect of a column is eq. 1 with alpha = 2/N (N = 24), the mean response at +1 less the mean at -1. The standard error of a response is the root mean square of its five dummy effects. A factor is kept when its effect exceeds t(0.975, 5) = 2.571 standard errors for at least one response (an effect exactly at the limit is not kept). Factors are ranked by the magnitude of their effect, rank 1 the largest.

Every effect is compared with a one-at-a-time pair of direct runs at the centre point. The centre is the numeric midpoint of each numeric factor (wide 1.675 V, 42.5 C, 0.51 ns, 26 fF, narrow 1.80 V, 25 C, 100 ps, 10 fF), the tt corner and I1, and the pair sets one factor to its low and its high level. The difference is y(+1) - y(-1).

==================================================  ===============================================
case                                                verdict
==================================================  ===============================================
effect and difference both above the standard       fail when their signs differ or when the ratio
error                                               of difference to effect lies outside 0.5 to 2
kept effect, difference at or below the standard    fail
error
any other                                           pass
==================================================  ===============================================

A failed comparison fails ``amtis screen`` after the report is written. Signs are compared only where both values stand out of the noise of the dummy columns: with fold-over the dummies carry the three-factor interactions of a deterministic simulator, and a factor that a response does not depend on at all (the pulse for a delay) shows an effect of the same size as the dummies against a direct difference of exactly zero. In the first session of inputiso1p_1 a rule that compared signs wherever the effect alone exceeded the standard error failed four such delays (pulse effect 54.5 ps against a standard error of 51.3 ps) and Qcrit against slew (0.32 fC against 0.22 fC).

Strike circuit
--------------

The struck node is the output that the description names (``strike``) with the inputs at the state that holds it high, for example X of inputiso1p_1 with A = 1 and SLEEP = 0. A behavioural current source from the output to VGND injects the pulse. The charge (fC) and the pulse times (ps) are DC source voltages that the expression reads, so a search step changes them with ``alter`` and needs no reset. Each instance of the circuit has its own load, source and pulse, and every search of a circuit runs side by side on the same transients.

::

    I1(t) = Q / (ta - tb) * (exp(-t/ta) - exp(-t/tb))          eq. 2
    I2(t) = 2Q / (tau * sqrt(pi)) * sqrt(t/tau) * exp(-t/tau)   eq. 3

The pulse starts at 20 ps. The transient runs for ten times the longest pulse time and at least 0.5 ns, with ``reltol = 1e-5`` and a maximum step of 2 ps, never more than tb / 2 or tau / 10. A strike is an upset when the least output voltage after the pulse starts is below VDD/2 of the point.

The search simulates zero charge first, and an output already upset there fails with QcritBracket. The upper end starts at 100 fC and doubles at most six times until the output is upset, and no upset at 6.4 pC fails with QcritBracket. Brent's method then narrows the bracket to 0.05 fC in at most 12 steps. The upset time (``meas when`` at VDD/2) is named as a measurement that may fail, so a step that leaves the output above VDD/2 is counted as no capture and does not fail the session.

The screening session holds a timing bench and a two-instance strike circuit (I1 and I2 on the run's load) for each of ff, ss and tt, and a ten-instance circuit of the Qcrit load axis (2, 5, 10, 20 and 50 fF, both pulses) at tt. Screening runs that differ only in the pulse share one simulation, so the 72 runs and pairs of both variants come to 65 simulated points.

Refit of eq. 4
--------------

I2 takes its tau from the project's own refit of eq. 4. On a grid of ta from 10 ps to 110 ps (step 10) and tb from 0.5 ps to 5 ps (step 0.5), tau minimises the integral of (I1 - I2)^2 at equal charge, found by golden-section search with 40 steps on a bracket around the tau of equal mean arrival time (1.5 tau = ta + tb). The integral has a closed form, which ``Pulse.DifferenceMatchesNumericIntegral`` holds against numeric integration. tau = a tb^2 + b tb + c ta + d is then fitted by column-pivoting QR.

===========  ============  =============
coefficient  this project  eq. 4 (paper)
===========  ============  =============
a            0.05158       -0.0008
b            0.62469       1.0552
c            0.56016       0.562
d            0.54734       -0.0774
===========  ============  =============

Over the grid the refit lies within 0.66 ps of the optimum of each point and within 0.46 ps of the paper's fit. The paper's fit is printed in every report and never used. At the nominal ta = 100 ps and tb = 5 ps the refit gives tau = 60.98 ps.

Outputs
-------

====================================  ===========================================================================
file                                  contents
====================================  ===========================================================================
``build/runs/CELL/HASH/``             the session (deck, circuits, script, log and ``results.csv``)
``build/screening/CELL.csv``          for each variant, response and factor: effect, standard error, rank, kept,
                                      one-at-a-time difference and verdict, closed by ``end,N``
``build/screening/CELL.runs.csv``     the 48 runs
``reports/screening/CELL.md``         effects, standard errors, ranks, kept factors and pairs beside the paper's
                                      average ranks, Qcrit over the runs, the Qcrit load axis and the refit
====================================  ===========================================================================

The paper's average ranks come from Table II (wide) and Table IV (10%), extracted into ``tests/fixtures/`` by ``scripts/extract_paper_tables``. They were measured on generic cells in a 65 nm process and are printed for comparison, not as a pass mark. The matching factors are VDD to Vdd, temperature to T, load to C_l, model corner to V_th and strike pulse to M. Input slew has no counterpart.

Results of the CI sample
------------------------

The figures below come from ``make -j 2 screening`` on 2026-12-22, on the tree of the commit that adds the committed reports under ``reports/screening/``, which that run wrote. Every one-at-a-time comparison passed. The sessions of a418bd3 (an earlier tree of the same release, in its ``.ci/run``) gave the same effects, ranks and Qcrit values to the printed digits. Session times are those of the CI run on two cores. The report run took 252 s and 364 s on a busier eight-core machine.

==========================  =============================  ============================  ===============  =======
cell                        kept (wide and narrow)         Qcrit over the runs (fC)      Brent steps      session
==========================  =============================  ============================  ===============  =======
lpflow_inputiso1p_1         all six factors                wide 5.95 to 83.79,           at most 7        196 s
                                                           narrow 18.99 to 36.74
lpflow_clkbufkapwr_8        all six factors                wide 35.52 to 236.67,         at most 7        269 s
                                                           narrow 86.69 to 172.92
lpflow_clkinvkapwr_2        all six factors                wide 13.12 to 130.93,         at most 8        256 s
                                                           narrow 36.90 to 74.71
==========================  =============================  ============================  ===============  =======

The surrogate release moved the CI sample to clkinvkapwr_2 and inputiso1p_1, so CI no longer screens clkbufkapwr_8, whose row and report stay from the run above. The clkinvkapwr_2 row and both committed reports of the CI sample come from the run of commit ee8bccc (2026-12-23) that made the sample libraries, whose rows have the 100 ps maximum step and the hold from the point's own transitions of the characterisation chapter. The ``.ci/run`` of the same commit made the same session folders. It gave the same ranks, kept factors and Qcrit values as above, the delay effects and one-at-a-time differences moved by at most 0.32 ps against the reports of commit 0706051, and the sessions took 333 s (clkinvkapwr_2) and 289 s (inputiso1p_1) in CI.

Every factor is kept in both variants. The pulse is kept through Qcrit alone (wide effect 2.3 fC for inputiso1p_1, 7.7 fC for clkbufkapwr_8 and 4.0 fC for clkinvkapwr_2), and the input slew through the delays alone, because Qcrit does not depend on it. VDD ranks first or second for every response of inputiso1p_1 and clkbufkapwr_8, and second or third for the wide variant of clkinvkapwr_2 (first in its narrow variant), against the paper's average ranks for Vdd of 2.73 (Table II) and 1.00 (Table IV).

The ngspice tests of the Strike suite gave, on the same day, C_out = 0.886 fF for X of inputiso1p_1 and a 1 ps pulse Qcrit of 10.29 fC (I1) and 10.11 fC (I2) on 10 fF against the hand figure of 9.80 fC, injected charges of 50.002 fC (I1) and 50.029 fC (I2) for 50 fC, and Qcrit at the 2 ps step of 18.2873 fC and 69.0436 fC against 18.2875 fC and 69.0678 fC at 1 ps.

Checks
------

=====================================  ===========================================================  ===============
check                                  how                                                          bound
=====================================  ===========================================================  ===============
design matrix                          every pair of columns orthogonal and every column summed     exact
                                       to zero, in the 24 runs and in the 12-run half
run list                               both 24-run lists against the case file                      exact
effects                                a synthetic response with known main effects, two unequal    exact
                                       effects in both orders, one effect at and one past the
                                       significance limit
pulse integral                         numeric integral of eq. 2 and eq. 3 over ta, tb and tau      1e-6 relative
injected charge                        ngspice ``meas integ`` of the injected current, 50 fC,       0.5%
                                       both pulses, inputiso1p_1 at tt, 1.80 V, 25 C
Qcrit scale                            Qcrit of a 1 ps pulse against (C_load + C_out) VDD/2, with   20%
                                       C_out from the AC admittance of the held output integrated
                                       from VDD/2 to VDD
Qcrit time step                        the 2 ps step against 1 ps at 2 fF (I1) and 50 fF (I2)       0.1 fC
screening signs                        every effect against its one-at-a-time pair                  sign, factor 2
=====================================  ===========================================================  ===============

The suites are Design, Effects, Pulse, Paper and Strike. The planted faults ``swap_vdd_temperature`` (the VDD and temperature rows of the wide factor table trade columns) and ``qcrit_threshold_at_vdd`` (the upset threshold at VDD) are ``[[fault]]`` entries of ``signoff/sample.toml``, and each must fail its test, ``Design.RunListMatchesCase`` and ``Strike.QcritScale``, in a copy of the project. signoff copies the project together with its build, and ``make test-case`` first points the copied ``build/cmake`` at the copy with ``scripts/relocate_build``, so a fault's copy compiles only the patched source, the code digest and the generated file of test paths, and links again (``RelocateBuild`` tests).
