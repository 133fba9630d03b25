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

The table holds the worst figure of each row at each corner from `signoff run signoff/canceller.toml` in the clean-clone CI run of 2026-12-21 00:13 (commit 9ca3e63), whose verdict was SIGNOFF OPEN: every transistor row is met at every corner that it names, and what stays open is the model, the control logic and their rows. Every figure comes from transistor-level simulation of the whole circuit with the drawn n-path core extracted (its merged extraction, which keeps every extracted capacitor) and the other blocks as schematics with junction areas and estimated wire loads. signoff labels these rows "met on the schematic" because the other blocks are schematics. The n-path core's own configuration, signoff/npath_core.toml, ended SIGNOFF PASS in the same run (DRC, LVS and its on-resistance row). Later commits change documents alone. The model and the control logic are not built, so their rows have no figure.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| atten_min | ≤ 23 | dB | 21.3 | 20.5 | 21.5 |
| atten_max | ≥ 38 | dB | 42.4 | 40.0 | 43.0 |
| delay_long | ≥ 10 | ns | 13.9 | 15.5 | 12.2 |
| delay_short | ≤ 3 | ns | 1.91 | 1.24 | 1.33 |
| compression | ≤ 1 | dB | 0.30 | 0.60 | 0.34 |
| shift_up | ≥ 8 | MHz | 11.25 | 9.23 | 13.69 |
| shift_down | ≥ 8 | MHz | 11.26 | 8.99 | 13.84 |
| shift_drift_up | ≥ -15 and ≤ 15 | % | 0 | -1.29 | -1.50 |
| shift_drift_down | ≥ -15 and ≤ 15 | % | 0 | -3.16 | -0.31 |
| phase_overlap | ≥ 0 | ps | 21.2 (20 samples) | 35.0 (20 samples) | 18.5 (20 samples) |
| loop_stable | ≥ 10 | dB | 39.8 | 29.7 | 48.0 |
| cmfb_stable | ≥ 60 | deg | 78.1 | 77.7 | 80.8 |
| fine_ref_stable | ≥ 60 | deg | 101.1 | 90.4 | 109.5 |
| bias_startup | ≤ 2 | us | 0.003 | 0.007 | 0 |
| power | ≤ 30 | mW | 17.2 | – | – |
| cancel_band | ≥ 20 | dB | 23.5 (spread 2.3) | – | – |
| cancel_center | ≥ 20 | dB | 24.1 (spread 4.7) | 27.5 (spread 4.7) | 25.9 (spread 0.9) |
| cancel_model | ≥ 20 | dB | – | – | – |
| cancel_model_wide (stretch) | ≥ 20 | dB | – | – | – |
| model_agreement | ≤ 1.0 | dB | – | – | – |
| logic_bench | ≤ 0 |  | – | – | – |
| logic_reset | ≤ 0 |  | – | – | – |
| flow_routing | ≤ 0 |  | – | – | – |
| flow_setup | ≥ 0 |  | – | – | – |
| flow_hold | ≥ 0 |  | – | – | – |
| shift_zero_dn (own row) | ≤ 1.5 | MHz | 0.0004 | 0.005 | 0.149 |
| fine_duty (own row) | ≤ 5 | % | 0.93 | 3.29 | 0.61 |
| switch_ron (own row, signoff/npath_core.toml, TX switch of the extracted core) | ≤ 15 | ohm | 4.87 | 7.62 | 4.69 |

The cancellation is that of the duplexer in tests/cases, which has 30 dB of isolation by the short-circuit definition of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-A). The cancel bench characterises the canceller at each corner, takes its codes from the setting solver, looks at that first choice in place with the duplexer on the RX node and lets the solver choose again. Each cancellation figure is the worst of four fits of the same runs (the whole window, with 770 and 790 MHz added, and the window shortened by 20 ns at either end), and the spread beside it is the worst less the best. At tt the final codes cancel the leakage by 23.5, 24.1 and 25.8 dB at 775, 780 and 785 MHz in the worst reading. The bench, its readings, the characterisation, the mismatch samples and the harsher duplexer are described in doc/cancellation.rst, and the crossings of supply, temperature and process corners, where every row is met, in doc/crossed_corners.rst.

Rows that are not met, and every part of the specification that is not built yet, are listed with their reasons in signoff/pending, which CI prints at the end of every run. Only SIGNOFF PASS is signed off, and this design is not.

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
