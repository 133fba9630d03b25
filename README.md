# gad-npath-canceller

gad-npath-canceller is one channel of an RF self-interference canceller for an FDD transceiver on IHP SG13G2. It is a two-port 4-path Gm-C bandpass filter at 0.78 GHz with embedded attenuation, phase and frequency shift, built from sg13_lv MOS devices, rppd resistors and cap_cmim capacitors on a 1.2 V supply. Near 0.78 GHz it copies the magnitude, phase, slope and group delay of the TX-to-RX isolation of a duplexer, so that its output, added at the RX input, cancels the TX leakage. The technique is the two-port N-path filter with embedded phase shifting and Gm-C frequency shift from "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (sections III-B, III-C and IV).

```
 clk_p/n ─► clk_div2 ─► i,q,ib,qb ────────────────────────────► phase_and (TX) ─┐
 1.56 GHz               └─► quad_rotate ─► fine_delay ─► phase_and (RX) ─┐       │
                            quad[1:0]      fine[4:0]                     ▼       ▼
 tx_in ─► rtx_atten ─ tx_sw ─► npath_core: 8 final drivers, 8 switches, ─ rx_sw ─► rx_coupler ─► rx_out
          att[4:0]              4 C_B banks (cb[4:0]) on bb1..bb4                  cc[2:0]
                                       ▲            ▲
                     gm_cell I→Q, gm_cell Q→−I (shift[2:0], shift_dn)
 bias_gm (constant gm, start-up) ─► gm_cell tails       vcm_gen ─► vcm
```

The design, its blocks and its figures are described in doc/datasheet.rst, and the cancellation bench with its duplexer cases in doc/cancellation.rst. The review of the plan and the cases it found are in doc/design_review.rst, the notes on design failures met so far are in doc/failures.rst, and the CPU time of every bench is in doc/cpu.rst.

## Results

The table holds the worst figure of each row at each corner from `signoff run` in the clean-clone CI run of 2026-12-22 06:17 (commit 6f0df4b), whose verdict was SIGNOFF PASS for signoff/canceller.toml and for signoff/npath_core.toml. Every row of the specification is met at every corner that it names, and so are the project's own rows. The transistor figures come from the whole circuit with every analog block as transistors, the drawn n-path core from its merged extraction (which keeps every extracted capacitor) and the other blocks as schematics with junction areas and estimated wire loads; signoff labels these rows "met on the schematic" because the other blocks are schematics. The model rows come from the real-number model (model/canceller.sv) in Icarus, whose constants come from block runs at each corner. They and model_in_place are taken from `signoff sim` of the cancel bench at each corner, runs of 2026-12-22 from 16:10 on the circuits of commit 6f0df4b with the model of block runs, which read every transistor row of that bench as the CI run did. The control logic's rows come from its RTL in Icarus and its layout from the stock OpenROAD flow.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| atten_min | ≤ 23 | dB | 21.3 | 20.5 | 21.5 | whole circuit, extracted core |
| atten_max | ≥ 38 | dB | 42.5 | 40.0 | 42.9 | whole circuit, extracted core |
| delay_long | ≥ 10 | ns | 13.84 | 15.60 | 12.15 | whole circuit, extracted core |
| delay_short | ≤ 3 | ns | 1.91 | 1.26 | 1.38 | whole circuit, extracted core |
| compression | ≤ 1 | dB | 0.31 | 0.59 | 0.35 | whole circuit, extracted core |
| shift_up | ≥ 8 | MHz | 11.23 | 9.18 | 13.69 | whole circuit, extracted core |
| shift_down | ≥ 8 | MHz | 11.24 | 8.98 | 13.78 | whole circuit, extracted core |
| shift_drift_up | −15 to 15 | % | 0.00 | −1.38 | −1.72 | whole circuit, extracted core |
| shift_drift_down | −15 to 15 | % | 0.00 | −2.64 | −0.79 | whole circuit, extracted core |
| phase_overlap | ≥ 0 | ps | 21.2 (20 samples) | 35.0 (20 samples) | 18.5 (20 samples) | clock path and extracted core, least of 20 mismatch samples |
| loop_stable | ≥ 10 | dB | 40.0 | 29.4 | 48.2 | whole circuit, extracted core |
| cmfb_stable | ≥ 60 | deg | 73.7 | 70.7 | 78.6 | Gm cells, bias_gm and vcm_gen schematics on the extracted banks and the switches' averaged load |
| fine_ref_stable | ≥ 60 | deg | 101.1 | 90.4 | 109.5 | fine_delay reference schematic |
| bias_startup | ≤ 2 | µs | 0.003 | 0.007 | 0.000 | bias_gm schematic |
| power | ≤ 30 | mW | 17.0 | – | – | whole circuit, extracted core |
| cancel_band | ≥ 20 | dB | 25.2 | – | – | whole circuit, extracted core |
| cancel_center | ≥ 20 | dB | 25.2 | 22.7 | 29.5 | whole circuit, extracted core |
| cancel_model | ≥ 20 | dB | 26.1 | 28.1 | 23.7 | model |
| cancel_model_wide | ≥ 20 (stretch) | dB | 23.1 | 22.1 | 20.1 | model |
| model_agreement | ≤ 1.0 | dB | 0.06 | – | – | model against the whole circuit, extracted core |
| logic_bench | ≤ 0 |  | 0 (no corners) | – | – | RTL and model in Icarus |
| logic_reset | ≤ 0 |  | 0 (no corners) | – | – | RTL in Icarus |
| flow_routing | ≤ 0 |  | 0 (no corners) | – | – | routed control logic |
| flow_setup | ≥ 0 | ns | 6.86 (no corners) | – | – | routed control logic, slow and fast Liberty |
| flow_hold | ≥ 0 | ns | 0.187 (no corners) | – | – | routed control logic, slow and fast Liberty |
| shift_zero_dn (own) | ≤ 1.5 | MHz | 0.002 | 0.031 | 0.165 | whole circuit, extracted core |
| fine_duty (own) | ≤ 5 | % | 0.93 | 3.29 | 0.61 | clock path and extracted core |
| duplexer_step (own) | ≤ 0.5 | deg | 0.157 | 0.157 | 0.157 | the duplexer alone, transient at the cancel runs' step against AC |
| cancel_step (own) | ≤ 0.5 | dB | 0.19 | – | – | whole circuit, extracted core, at the cancel runs' step and at half of it |
| model_in_place (own) | ≤ 0.1 |  | 0.015 | – | – | setting solver's pole against the whole circuit, extracted core |
| model_pole (own) | ≤ 1.0 | dB | 0.32 | – | – | model pole from blocks against the whole circuit, extracted core |
| switch_ron (own, npath_core) | ≤ 15 | Ω | 4.87 | 7.62 | 4.69 | extracted core alone |

The cancellation is that of the duplexer in tests/cases, which has 30 dB of isolation by the short-circuit definition of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-A). The cancel bench characterises the canceller at each corner, takes its codes from the setting solver, looks at that first choice in place with the duplexer on the RX node and lets the solver choose again. Every run of the bench integrates with trap at a largest step of 5 ps, where the duplexer alone reads 0.16° from its AC response (duplexer_step), and at tt the final readings are made again at 2.5 ps, where the residual over the leakage moves by no more than would move a reading at 20 dB by 0.19 dB (cancel_step). Each cancellation figure is the worst of four fits of the same runs (the whole window, with 770 and 790 MHz added, and the window shortened by 20 ns at either end), and the bench prints the spread beside it. At tt the final codes cancel the leakage by 28.6, 25.2 and 41.1 dB at 775, 780 and 785 MHz in the worst reading, with spreads of 2.4, 0.8 and 5.8 dB; at ss_cold, the corner with least margin, 20.5, 22.7 and 24.1 dB with spreads of 5.2 to 6.3 dB. The model, with its own codes from the setting solver, cancels the sampled isolation by at least 26.1 dB over 10 MHz at tt in the worst of its three readings, and by 23.1, 22.1 and 20.1 dB over 15 MHz at tt, ss_cold and ff_hot, the stretch row. At the transistors' final codes its magnitude lies within 0.06 dB of the transistors in place at 770, 775, 780, 785 and 790 MHz (model_agreement), read from two runs with all five tones over 200 ns, but its angle leads theirs by 6.2 to 7.0°. The setting solver's pole, fitted in place at the first codes, lies within 0.015 of the transistors' complex transfer at the same five tones (model_in_place). The bench, its readings, its time step, the model rows, the characterisation, the mismatch samples and the harsher duplexer are described in doc/cancellation.rst, and the crossings of supply, temperature and process corners in doc/crossed_corners.rst.

Four items stay open in signoff/pending, which CI prints at the end of every run, and none of them is a row of the specification that signoff fails: the model of block runs leads the transistors in place by 6.2 to 7.0°, a complex error of 0.12 at tt where the plan holds model_in_place to 0.1, so that row reads the setting solver's pole; with the codes chosen on the nominal circuit, one of five mismatch samples at ss_cold cancels 17.1 to 19.7 dB at the three tones in its worst reading; the fine delay's σ at full code is 6.4 ps against the plan's 3 ps; and the harsher duplexer, whose RX port is near a short, asks for more gain than the canceller's strongest setting. The CI run misses the plan's cost of 220 CPU-minutes and 6000 ns of whole-circuit transient: the run of record took 296.6 CPU-minutes of user time (55.0 minutes on 8 cores, part of it beside other simulations) for 7636 ns, of which the cancel bench, at the finer step, takes 169.5 CPU-minutes, and the same work took 245.8 CPU-minutes in the run of 2026-12-22 01:49; on a machine with 2 cores it would take over CI's 120 minutes. The model's block runs add about 230 CPU-s at each corner and the agreement runs about 1120 CPU-s at tt (doc/cpu.rst). Only SIGNOFF PASS is signed off.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice (45, with OSDI) | every simulation |
| IHP SG13G2 PDK under $PDK_ROOT | models of sg13_lv MOS, rppd and cap_cmim |
| tclsh 8.6 with tcllib | benches, measurement code and tests |
| GNU make, patch | the make targets; planted faults |
| Magic, Netgen, KLayout | the drawn n-path core, its extraction, DRC and LVS (signoff drives them) |
| Icarus Verilog | the real-number model, the control logic's self-checking bench and reset test |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD and Yosys | the control logic's place and route and its timing at the slow and fast corners |

## Use

The transistor-level cancellation of the duplexer leakage at the typical corner, which prints its figures:

    make cancel

The project's own tests, then `signoff run` on every configuration in signoff/, then the list of open items (this is what CI runs):

    make check

`make test` runs the project's own tests alone, and `make layout` draws the n-path core and merges the fingers of its extraction. `make cancel-harsh` runs the cancellation at tt on the harsher duplexer, `make cancel-mismatch` runs it over fixed-seed mismatch samples with each corner's untrimmed codes, `make image` measures the canceller's image rejection at each corner's codes, `make phase-sweep` sweeps all 128 quad and fine codes at each corner, `make shift-start` runs the shift bench at ss_cold from three lengths of the operating-point transient, and `make crossed` runs the shortest bench of each block at the crossings of supply, temperature and process corners. `make area` measures the drawn core's box and estimates the other blocks from their device areas. `make noise` estimates the noise at the RX port at each corner from .noise on the time-averaged switch array, with the codes and baseband conductance of the cancel runs in NOISE_RUN. `make plots` draws the tuning figures of doc/datasheet.rst from the cancel runs in PLOT_RUN, and the layout image. `make spectrum` runs the real-number model's long record, the RX-port spectrum of a 10 MHz TX signal with and without the canceller at each corner, and draws it with the cancellation against frequency from the cancel runs in PLOT_RUN. `make logic` runs the control logic's self-checking bench and reset test in Icarus. `make flow` takes the control logic through the stock OpenROAD flow for ihp-sg13g2 and prints its routing violations and worst setup and hold slack. Runs land in build/.
