# beam-wake interstage noise match

## 1 Design

The interstage transformer T2 couples the collector of Q1 to the base of Q2. Its primary runs from c1 to the decoupled feed vc1 and its secondary from the filtered bias node vb2 to b2, so T2 also carries the DC feed of both nodes. T2 is sized to present the optimum noise source impedance of stage 2 (Zopt2) to the base of Q2 at 28 GHz, not the conjugate of the stage 2 input impedance. The method follows 22-32 GHz Low-Noise Amplifier Design in 22-nm CMOS-SOI Technology, sections 3.1.4 and 3.1.8. Zopt2 is found for stage 2 alone, with its degeneration, load and bias. The output impedance Zout1 is found for stage 1 alone with T1 and a 50 ohm source. T2 then transforms Zout1 as in Eq. 3.8 of the thesis:

    Z' = jwL2 + R2 + (wM)^2 / (Zout1 + jwL1 + R1),   M = k sqrt(L1 L2)

where L1 and R1 belong to the primary and L2 and R2 to the secondary. With the values of section 2 and Zout1 at tt, Eq. 3.8 gives 59.3 + j73.1 ohm. The simulated impedance at the base of Q2 is 58.3 + j73.4 ohm. The small difference comes from the vc1 decoupling and the vb2 filter, which are in series with the windings.

The noise match holds over a narrow band only, as section 3.1.5 of the thesis explains. Its effect on the amplifier is small here, because stage 1 with T2 has an available gain of about 10 dB.

## 2 Values

The interstage elements are listed in the following table. The coils are the bw_xfmr model with a Q of 15 at 28 GHz.

| Element | Value | Where | Reason |
|---|---|---|---|
| T2 primary L1 | 620 pH, 7.3 ohm series | bw_lna, c1 to vc1 | with k, sets the real part presented to Q2 |
| T2 secondary L2 | 270 pH, 3.2 ohm series | bw_lna, vb2 to b2 | leakage and L2 set the reactance presented to Q2 |
| T2 coupling k | 0.77 | bw_lna | |
| RP1 | 1.5 kohm rppd | bw_stage1, c1 to vc1 | damps the primary, so stage 1 alone has mu above 1 |
| Cf2 | about 20 pF | bw_bias, vb2 to vss | RF return of the secondary |

The search that set these values weighed gain, S11, mu and noise at tt, ss_hot and ff_hot together, and it held the noise figure of stage 2 within about 0.1 dB of NFmin2 instead of matching Zopt2 exactly. The noise circle of stage 2 is wide because its Rn is only about 19 ohm.

## 3 Measured impedances and noise

The figures below are at 28 GHz, from the schematic with estimated wire loads and the ideal stand-in bias. Every row comes from bench/design/stage_zopt2.sp run at the corner of its column. Noise figures in this table are referred to the circuit temperature, as ngspice gives its noise parameters.

| Quantity | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| Zopt2 | 91.4 + j92.1 | 83.9 + j78.0 | 91.9 + j93.4 | 100.3 + j109.9 | ohm |
| NFmin2 | 0.91 | 1.25 | 1.03 | 0.63 | dB |
| Rn2 | 19.4 | 23.0 | 22.9 | 15.8 | ohm |
| Zin2 | 41.1 - j68.7 | 37.8 - j59.1 | 39.3 - j63.9 | 45.2 - j79.9 | ohm |
| Zout1 | 38.0 - j129.7 | 35.6 - j115.5 | 34.5 - j116.8 | 41.8 - j143.8 | ohm |
| Z presented by T2 at b2 | 58.3 + j73.4 | 72.8 + j58.9 | 73.5 + j61.7 | 43.9 + j76.8 | ohm |
| NF2 from the presented Z | 1.01 | 1.28 | 1.11 | 0.88 | dB |
| NF2 from a conjugate match of Zin2 | 1.20 | 1.61 | 1.43 | 0.85 | dB |
| GA1, stage 1 with T2, 50 ohm source | 10.4 | 9.4 | 10.2 | 11.3 | dB |
| stage 2 term (F2 - 1)/GA1 | 0.024 | 0.040 | 0.028 | 0.017 | |

At tt the presented impedance costs stage 2 0.10 dB over NFmin2, where a conjugate match of Zin2 would cost 0.29 dB. The stage 2 term adds 0.024 to the noise factor of the amplifier, about 0.06 dB of its 2.45 dB. At ff_cold the optimum moves to higher impedance, and there the conjugate match would be 0.03 dB better for stage 2 alone.

## 4 Amplifier figures

The whole chain was run with bench/design/stage_chain.sp, the real stage schematics and coils, and the ideal stand-in bias. The noise figure comes from .noise with a noiseless 50 ohm source and is referred to 290 K. The results are listed in the following table.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| gain at 28 GHz, dB | 19.3 | 16.8 | 18.5 | 21.4 | 20.1 | 12 min |
| gain 26 to 30 GHz, dB | 18.2 | 15.7 | 17.4 | 20.5 | 19.2 | 10 min |
| S11 26 to 30 GHz, dB | -13.5 | -14.5 | -13.2 | -13.3 | -13.8 | -8 max |
| mu, 0.1 to 60 GHz | 1.11 | 1.11 | 1.11 | 1.12 | 1.11 | 1 min |
| noise figure 26 to 30 GHz, dB | 2.45 | 3.28 | 2.26 | 1.70 | 2.56 | 4.5 max |
| stage power, mW | 10.8 | 9.7 | 9.7 | 11.9 | 11.9 | |
| Vce of Q1, V | 1.01 | 0.81 | 0.82 | 1.20 | 1.20 | 1.3 max |
| Vce of Q2, V | 1.00 | 0.81 | 0.81 | 1.20 | 1.20 | 1.3 max |

The stage power excludes the bias generator, which the stand-in does not draw from vdd.

The gain at tt peaks near 25.5 GHz and falls by about 0.5 dB per GHz across the band, so the passband is not centred at 28.5 GHz. A retune of T2, Ld2 and Cout that flattened the band moved the impedance presented to Q2 to 30 + j62 ohm, where stage 2 is noisier than with a conjugate match. A second retune that kept the noise match needed an Ld2 of 400 pH and made stage 2 alone unstable (mu of -0.53). The slope is kept, since the gain at 30 GHz is still 15.7 dB at ss_hot.

The stability of each part, checked as 22-32 GHz Low-Noise Amplifier Design in 22-nm CMOS-SOI Technology, Appendix A recommends, is listed in the following table. All rows come from bench/design/stage_mu.sp, from 0.1 to 60 GHz.

| Two-port | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stage 1 with T1, rf_in to c1 | 1.054 | 1.049 | 1.050 | 1.063 | 1.059 |
| stage 2 with Le2 and Ld2, b2 to rf_out | 1.066 | 1.071 | 1.067 | 1.072 | 1.053 |
| stage 1 with T2, rf_in to b2 | 1.132 | 1.131 | 1.131 | 1.134 | 1.132 |
| T2 with stage 2, c1 to rf_out | 1.114 | 1.112 | 1.113 | 1.119 | 1.112 |

In the last two-port Q1 is held off, so port 1 also sees its junction capacitances. Where a stage is cut from its neighbour, an ideal choke feeds the cut node.

## 5 Bias needs

Each stage must be biased at its current with the base voltages in the following table, read at b1 and b2 from bench/design/stage_chain.sp. The base winding and the T2 secondary drop less than 0.1 mV.

| Corner | Q1 base | Q1 base current | Q2 base | Q2 base current |
|---|---|---|---|---|
| tt | 0.886 V | 4.3 uA | 0.887 V | 5.4 uA |
| ss_cold | 0.955 V | 4.0 uA | 0.956 V | 5.0 uA |
| ss_hot | 0.851 V | 10.9 uA | 0.853 V | 13.6 uA |
| ff_cold | 0.930 V | 1.2 uA | 0.930 V | 1.5 uA |

The coil models carry their series loss at DC as well. The T1 emitter winding adds 3.5 ohm to the emitter of Q1 and Le2 adds 1.3 ohm to the emitter of Q2, so RE1 is 12.6 ohm and RE2 is 11.7 ohm to keep the total DC degeneration at 16 and 13 ohm. Note that RP1 takes about 0.5 % of the collector current of Q1 around the T2 primary at DC.

## 6 Notes

The NFmin vector of an ngspice .sp noise run is in dB. At tt, stage 2 fed from 50 ohm gives 1.66708 dB from its noise parameters and 1.66705 dB from .noise, while a linear reading would disagree by far more.

The bias in all three decks is an ideal stand-in, a DC source through 500 ohm into vb1 and vb2 with 20 pF cap_cmim each, trimmed to 3.2 mA and 4.0 mA. The decks are written for tt and were run at the other corners by replacing the model sections, temperature and supply.
