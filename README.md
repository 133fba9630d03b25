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

The table holds the worst figure of each row at each corner from `signoff run signoff/canceller.toml` in the clean-clone CI run of 2026-12-20 04:32 (commit 2bc54b7), whose verdict was SIGNOFF OPEN. Every figure comes from transistor-level simulation of the schematic, with junction areas and estimated wire loads; no block is drawn yet. The model, the control logic and the setting solver are not built, so their rows have no figure. The cancel bench has codes for tt alone, so at ss_cold and ff_hot it stops with an error and cancel_center is not measured there.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| atten_min | ≤ 23 | dB | 20.9 | 21.2 | 21.5 |
| atten_max | ≥ 38 | dB | 42.7 | 41.6 | 43.7 |
| delay_long | ≥ 10 | ns | 14.2 | 17.0 | 11.8 |
| delay_short | ≤ 3 | ns | 1.24 | 1.18 | 0.863 |
| compression | ≤ 1 | dB | 1.10 | 1.04 | 1.60 |
| shift_up | ≥ 8 | MHz | 9.34 | 8.13 | 12.7 |
| shift_down | ≥ 8 | MHz | 9.45 | 8.29 | 12.7 |
| shift_drift_up | ≥ -15 and ≤ 15 | % | 0 | 9.01 | 2.64 |
| shift_drift_down | ≥ -15 and ≤ 15 | % | 0 | 8.90 | 7.95 |
| phase_overlap | ≥ 0 | ps | 18.2 (20 samples) | 30.1 (20 samples) | 20.0 (20 samples) |
| loop_stable | ≥ 10 | dB | 39.0 | 27.7 | 51.5 |
| cmfb_stable | ≥ 60 | deg | 82.8 | 81.2 | 87.2 |
| fine_ref_stable | ≥ 60 | deg | 96.2 | 96.1 | 105.2 |
| bias_startup | ≤ 2 | us | 0.00167 | 0.007 | 0 |
| power | ≤ 30 | mW | 15.0 | – | – |
| cancel_band | ≥ 20 | dB | 31.3 | – | – |
| cancel_center | ≥ 20 | dB | 31.3 | no codes | no codes |
| cancel_model | ≥ 20 | dB | – | – | – |
| cancel_model_wide (stretch) | ≥ 20 | dB | – | – | – |
| model_agreement | ≤ 1.0 | dB | – | – | – |
| logic_bench | ≤ 0 |  | – | – | – |
| logic_reset | ≤ 0 |  | – | – | – |
| flow_routing | ≤ 0 |  | – | – | – |
| flow_setup | ≥ 0 |  | – | – | – |
| flow_hold | ≥ 0 |  | – | – | – |
| shift_zero_dn (own row) | ≤ 1.5 | MHz | 0.00817 | 0.0147 | 0.185 |

The cancellation is that of the duplexer in tests/cases, which has 30 dB of isolation by the short-circuit definition of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-A), at 775, 780 and 785 MHz (33.6, 31.3 and 40.1 dB at tt). The bench, the codes and a harsher duplexer are described in doc/cancellation.rst.

Rows that are not met, and every part of the specification that is not built yet, are listed with their reasons in signoff/pending, which CI prints at the end of every run. Only SIGNOFF PASS is signed off, and this design is not: it is a first cut at the typical corner.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice (45, with OSDI) | every simulation |
| IHP SG13G2 PDK under $PDK_ROOT | models of sg13_lv MOS, rppd and cap_cmim |
| tclsh 8.6 with tcllib | benches, measurement code and tests |
| GNU make, patch | the make targets; planted faults |

## Use

The transistor-level cancellation of the duplexer leakage at the typical corner, which prints its figures:

    make cancel

The project's own tests, then `signoff run` on every configuration in signoff/, then the list of open items (this is what CI runs):

    make check

`make test` runs the project's own tests alone, and `make cancel-harsh` runs the cancellation at tt on the harsher duplexer. Runs land in build/.
