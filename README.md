# gait

Gait is a 16 Gb/s single-ended die-to-die lane for the host link between an accelerator chiplet and its host's I/O die on an organic package. It is designed on ASAP7 predictive FinFET models at 0.7 V. Each data bit and a forwarded 8 GHz clock travel over 8 mm of package trace. The two dies run on separate supplies, so every receiver couples through an on-die 200 fF capacitor, and a four-byte parallel 8b/10b encoder with look-ahead running disparity keeps the stream DC-balanced so that the capacitor holds its bias.

This release is the first cut of one lane on transistors: every block of the data path is hand-written SPICE, the transmitter carries the RTL encoder's own PRBS7 output through the pads and the coupled channel, and the received bits are compared with those sent, at the typical corner.

```
 logic 2 GHz x8 -> tx_mux2 tree -> tx_driver -> pad = 8 mm channel = pad -> rx_coupling -> slicer even -+-> rx_retime -> deser4 x2 -> 8 bits at 2 GHz
                   8:4 4:2 2:1     (SST)          (3 coupled lines)         (50 ohm, 200 fF,  slicer odd  -+        |
 8 GHz clock -> tx_div2 x2                                                    40 k to vb)       ^     ^              +--> rx_div
      +--> tx_mux2 (1,0) -> tx_driver -> pad = clock channel = pad -> rx_coupling -> clk_amp -> delay_line even (ck), odd (ckb)
                                                                  rx_bias -> vb (bias and slicer reference)
```

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/gait.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to the specification's limits, which signoff/gait.limits.toml holds as an exact copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which names every row not yet met and every part of the specification not yet built, each with its reason. `make pending` prints it.

## Use

| Command | What it does |
|---|---|
| `make lane` | the main job: the transistor lane at typical through `signoff sim`, printing its figures |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run signoff/gait.toml` |
| `make bringup TAG=name CELLS="tx_mux2 ..."` | the lane with the named cells as transistors and the rest as behavioural stand-ins |
| `make channel` | writes the channel ladder and its bench from channel/gen_channel.py |
| `make figures` | redraws the channel-loss figure |

On a fresh machine, `bash .ci/run` installs what the project uses and runs `make test`; `make lane` runs the lane at typical. The design tools (ngspice 45, Icarus Verilog, Verilator, Yosys, signoff) and the ASAP7 kit under PDK_ROOT come with the machine image, and .ci/run fails if one is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE subcircuits |
| lane/ | levels that only instantiate cells (tx_lane, tx_clock, rx_lane, clock_rx), and the bring-up stand-ins in lane/standin/ |
| channel/ | the channel generator and the ladder it writes |
| benches/ | ngspice decks and the scripts that turn waveforms into figures |
| rtl/, tb/ | the encoder and its benches |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table, block notes, design failure notes, figures |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes |
