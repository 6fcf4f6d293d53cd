# Cases

`corner_qcrit_session.log` is the real `session.log` of an ngspice corner session of the project, kept as it was written: lpflow_inputiso1p_1 at tt_060C_1v50 with no direct rows and one Qcrit search from given starts over its two Qcrit circuits (2 to 20 fF, and 50 fF), the session that `Strike.CornerQcritFromStartMatchesFullSearch` runs through `corner_rows`. It is generated, not written by hand, by

    tests/cases/corner_qcrit_session build/cmake > tests/cases/corner_qcrit_session.log

which runs that test with its scratch folders in a fresh TMPDIR and prints the corner session's log. `SessionTimes.ReadsACommittedQcritSession` reads it with `scripts/session_times`.
