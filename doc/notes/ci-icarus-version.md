# Sequencer co-simulation refused by an older Icarus

A run of .ci/run on a clean clone of commit 8db4666, started with an empty environment whose PATH gave /usr/bin before /usr/local/bin, stopped every bench that co-simulates the sequencer (column, column_rehit, gain, supply and the model's gain runs) with "VVP input file 12.0 can not be run with run time version 13.0". The Makefile had compiled build/rtl/sequencer.vvp with /usr/bin/iverilog (Icarus 12), while ngspice's d_cosim loads the vvp run time installed beside ngspice (/usr/local/lib/ngspice, Icarus 13).

.ci/run now puts the iverilog and vvp that sit beside ngspice first on PATH, where they are there, and prints which Icarus it takes. Its runs on clean clones of commits 8331c90 and 5658b83, with /usr/bin first on PATH, printed "Icarus: /usr/local/bin/iverilog, Icarus Verilog version 13.0 (stable)" and passed.
