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

The design, its blocks and its figures are described in doc/datasheet.rst. The review of the plan and the cases it found are in doc/design_review.rst, and the notes on design failures met so far are in doc/failures.rst.

## Results

RESULTS_TABLE

Every figure above comes from transistor-level simulation of the schematic (no block is drawn yet). Figures that are not met, and every part of the specification that is not built yet, are listed in signoff/pending, which CI prints at the end of every run.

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

The project's own tests, then `signoff run` on signoff/canceller.toml, then the list of open items (this is what CI runs):

    make check

`make test` runs the project's own tests alone. Runs land in build/.
