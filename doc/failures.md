# beam-wake design failures

Each note gives what failed, its cause and the fix.

## 1 Sequencer

### 1.1 Precharge of half length in co-simulation

The first co-simulation held precharge for 15 ns, not 30 ns. The adc_bridge had a band between in_low and in_high, so each clock edge passed through X, and Icarus counts 0 to X and X to 1 as two rising edges. The bridge threshold is now one level, vdd_logic/2.

### 1.2 Extra nanosecond on every output

d_cosim and the XSPICE bridges default to 1 ns delays. The d_cosim delay is set to 100 ps and the bridge delays and edges are set explicitly.

### 1.3 Outputs unknown after reset in Icarus

With enable held low from time zero, the synchroniser's clear (rst_n and enable) never fell, so a reset pulse cleared nothing and two outputs stayed unknown. The state register's clear is now rst_n and enable_sync, so rst_n reaches the outputs directly.

### 1.4 A missing .vvp passes almost silently

ngspice lowers the case of the sim_args path, and a missing file gives only a warning while the outputs stay low. The file name is all lower case, the sign-off tool links the file into each run folder, and the benches' measures fail when the sequencer does not run.
