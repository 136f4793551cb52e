* ============================================================================
* seq_drive.spice  co-simulated sequencer driving bias_en and precharge
* ============================================================================

* The buffers need the kit's low-voltage MOS models (cornerMOSlv.lib).
.include sg13g2_stdcell.spice

.subckt bw_seq_drive enable clk rst_n bias_en precharge ready vdd_logic vss

* ---------------------------------------------------------------- bridges
* The input threshold has no unknown band. An adc_bridge passes an edge
* through X, and Icarus counts 0-X and X-1 as two rising clock edges.
.model seq_in    adc_bridge (in_low={vdd_logic/2} in_high={vdd_logic/2}
+                             rise_delay=10p fall_delay=10p)
.model seq_out   dac_bridge (out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+                             input_load=1f t_rise=100p t_fall=100p)
* The sign-off tool links the .vvp into each run folder, because ngspice
* lowers the case of the path. A plain run needs a link named $root there.
.model seq_rtl   d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/seq/bw_seq.vvp"] delay=100p)

* ---------------------------------------------------------------- sequencer
* Port order follows the module: clk, rst_n, enable, then bias_en, precharge, ready.
aseq_in   [clk rst_n enable]                          [d_clk d_rst_n d_enable]  seq_in
aseq      [d_clk d_rst_n d_enable]                    [d_bias_en d_precharge d_ready]  seq_rtl
aseq_out  [d_bias_en d_precharge d_ready]             [bias_en_cell precharge_cell ready]  seq_out

* ---------------------------------------------------------------- output buffers
xbuf_bias_en   bias_en   bias_en_cell   vdd_logic vss sg13g2_buf_2
xbuf_precharge precharge precharge_cell vdd_logic vss sg13g2_buf_2

* ---------------------------------------------------------------- wire loads
xwire_bias_en   bias_en   vss cparasitic C=5f
xwire_precharge precharge vss cparasitic C=5f

.ends bw_seq_drive
