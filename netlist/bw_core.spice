* ============================================================================
* bw_core.spice  drawn core: stages, bias, level shifters, precharge
* ============================================================================
* Every transistor, rppd and cap_cmim of the macro lies below this cell. The
* coils and transformers sit outside it, in bw_lna.

.subckt bw_core rf_in rf_out vdd vdd_logic vss iref bias_en precharge
+ t1p b1 e1 e1r c1 vc1 vb1 b2 e2 e2r c2 vc2 vb2

* ---------------------------------------------------------------- signal path
xstage1 rf_in t1p b1 e1 e1r c1 vc1 vdd vss bw_stage1
xstage2 b2 e2 e2r c2 vc2 rf_out vdd vss bw_stage2

* ---------------------------------------------------------------- level shifters
xls_en  bias_en   en  enb  vdd vdd_logic vss bw_lshift
xls_pre precharge pre preb vdd vdd_logic vss bw_lshift

* ---------------------------------------------------------------- bias and precharge
xbias   iref en enb pre vb vb1 vb2 vdd vss qref_c qref_e helper_c helper_e bw_bias
xsettle pre preb en iref vb vb1 vb2 vdd vss replica replica_e bw_settle

.ends bw_core
