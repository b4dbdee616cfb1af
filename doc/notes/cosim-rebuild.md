# A rebuilt logic library under a running bench

A testmode run failed at its first frame with "d_cosim failed to load simulation binary". Another run had rebuilt build/cosim/necsar_cosim.so at the same moment (`make cosim`, which tests/logic.test also does), and scripts/build_cosim.tcl used to empty build/cosim before running vlnggen, so for about 13 s there was no library to load. A simulation that had already loaded it was not affected.

build_cosim.tcl now builds in build/cosim.new and renames the folder into place only after every check has passed. A simulation that starts during a rebuild loads the old library, and a failed build leaves the last good one in place.
