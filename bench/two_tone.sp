beam-wake two-tone bench: IM3 and IP3 at 28 GHz, enabled
* ============================================================================
* two_tone.sp  two tones at 27.95 and 28.05 GHz, IM3 from the transistors
* ============================================================================
* The tones are 100 MHz apart, the spacing of the stage model's difference
* frequency, so that the bias network presents the same impedance to the
* square term's products. The tones and every product near 28 GHz repeat
* exactly every 20 ns, and the bins at 28 GHz +- 0.1 k GHz stay empty for the
* noise floor. Each level runs 10 ns to settle and two 20 ns windows for the
* FFT, and the IM3 of the two windows is compared. The fixed 0.25 ps step
* (143 points in a period) keeps the numerical floor more than 40 dB under
* the IM3 of the lowest level.

.include ../netlist/bw_passives.spice
.include ../netlist/bw_lna.spice
.include bw_refsrc.spice

.param vdd_logic=1.2
.param tone_dbm=-40
.param tone_emf={sqrt(8*50*1e-3*10**(tone_dbm/10))}
.param f_low=27.95e9
.param f_high=28.05e9

* ---------------------------------------------------------------- supplies
vdd  vdd       0 dc {vdd}
vdl  vdd_logic 0 dc {vdd_logic}
vdlb vdd_logic_buf 0 dc {vdd_logic}
vref vdd_ref   0 dc {vdd}
xref iref vdd_ref 0 bw_refsrc iset=50u

* ---------------------------------------------------------------- logic, enabled
ven  en_in  0 dc {vdd_logic}
vpre pre_in 0 dc 0
xbuf_en  bias_en   en_in  vdd_logic_buf 0 sg13g2_buf_2
xbuf_pre precharge pre_in vdd_logic_buf 0 sg13g2_buf_2

* ---------------------------------------------------------------- two tones, 50 ohm source and load
vlow  tone_mid 0        sin(0 {tone_emf} {f_low})
vhigh tone     tone_mid sin(0 {tone_emf} {f_high})
rsrc  tone rf_in 50
rload rf_out 0 50

xlna rf_in rf_out vdd vdd_logic 0 iref bias_en precharge bw_lna

.control
set wr_singlescale
set wr_vecnames
save rf_out
* Available power per tone in dBm, written into each file's name as mLEVEL.
foreach level 50 40 30
  alterparam tone_dbm = -$level
  reset
  tran 0.25p 50n 0 0.25p
  wrdata two_tone_m{$level}.dat rf_out
end
.endc

.end
