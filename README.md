# Guavel

Guavel is the transmit slice of an 850 nm VCSEL driver on ASAP7 at 0.7 V (0.665 to 0.735 V, 0 to 85 C). It takes 32-bit words at 500 MHz and drives 16 Gb/s NRZ modulation current into an AC-coupled laser. Every rising and every falling edge of the data gets two emphasis pulses of its own: the first, with zero setup, charges the laser's 1 pF of parasitic capacitance, and the second, later, cancels its relaxation ringing. This double-pulse asymmetric emphasis follows "17 Gb/s VCSEL Driver Using Double-Pulse Asymmetric Emphasis Technique in 90-nm CMOS for Optical Interconnection" (sections II and III). The design is pre-layout, on the kit's predictive models.

```
 d0..d7 (32:8 registers, CK2) -> ser8to2 (CK2, CK4) -> cml_mux2 (CK8 via ck8_buffer) -> D
 D -> main_replica -> predriver -> main_driver --------------------------+-> TXP -> pad, trace, 100 nF, bond wire -> VCSEL
 D -> edge_detector (RED) -> PG1r: delayer A -> delayer B -> pulse_switch -+   (bleed holds TXP's mean)
                          -> PG2r: pg_offset -> delayer A -> delayer B -> pulse_switch
 D -> edge_detector (FED) -> PG1f, PG2f as above -> pulse_switch -> pmos_mirror -> TXP
 bias: IREF -> vbi (driver, bleed, DACs); constant-swing replica loop -> vbn (CML tails)
```

## Status

Every block of the data path is a transistor subcircuit under `circuits/`, each checked on its own bench at all five corners. The whole transistor lane does not run yet: with every block on transistors and the kit's register and buffer cells, ngspice finds no operating point, so none of the lane's figures exist and `prbs_tt` and `prbs_bits_tt` are not met. The same lane deck with behavioural blocks converges and carries PRBS7. `signoff/pending` lists every row that is not met and every part not built, with its reason.

## Results at tt

The figures below are from the whole sign-off run (`make test` in a fresh clone of commit df14b07) on the transistor schematic, except the far end's, which come from its own model (`signoff sim signoff/guavel.toml farend --corner tt`). Lane figures are absent because the transistor lane has no operating point yet.

| Figure | Value | Bench | Source |
|---|---|---|---|
| Delayer steps, tap 1 to 3 | 10.10, 9.92, 9.96 ps | `delayer` | schematic |
| Delayer span | 29.97 ps | `delayer` | schematic |
| Least CML swing of the nine swing benches | 318.6 mV | `swing_*` | schematic |
| Least PMOS mirror headroom, codes 0 to 15 | 137.1 mV | `txp_headroom` | schematic |
| Least NMOS tail headroom, codes 0 to 15 | 154.2 mV | `txp_headroom` | schematic |
| Falling and rising pulse charge at code 15 | 76.2, 56.6 fC | `txp_headroom` | schematic |
| Serializer bit errors over 72 bits at D | 0 | `serializer` | schematic |
| Edge detector missed or extra toggles | 0 | `edge_toggle` | schematic |
| Distinct PG1 tap pairs (ss_hot, ff_cold) | 16, 16 | `pulse_timing` | schematic |
| PG2 start at offset 7 and tap A 3 (ss_hot, ff_cold) | 303.1, 169.9 ps | `pulse_timing` | schematic |
| Trace loss at 8 GHz | 3.015 dB | `farend` | model |
| VCSEL bandwidth at 4 mA | 8.997 GHz | `farend` | model |

The pulse codes in `tests/cases/codes_tt.toml` were found by `benches/sweep_codes.py` on the behavioural lane at tt, whose blocks are behavioural models in `benches/behavioural/`, with stand-ins for the kit's register and buffer cells. Its header states the search, the score and the eye it gave. They have not been checked on the transistor lane, which does not run yet.

## Set-up and use

`signoff` is a tool that the project needs: it runs the project's benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine of the project's kind (ngspice, OpenVAF, the ASAP7 kit and `signoff` on PATH), each of these two commands does all of its own set-up (Python packages from `requirements.txt`, the VCSEL model compiled from source):

```
make lane    # the lane at tt, printing its figures
make test    # unit tests, then signoff run signoff/guavel.toml, which prints the pending list
```

`.ci/run` installs the system packages it uses and runs `make test`. Other targets: `make eyes` (the tt eye with emphasis off, PG1 only and all four pulses, from transistor lane runs, which wait for the lane's operating point), `make plots` (channel loss), `make tables` (gm/ID and CML delay tables from ngspice sweeps), `make trace` (the trace ladder from its RLGC constants).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `top/guavel_tx.sp`, the slice that joins them |
| `farend/` | pad, RLGC trace, coupling, bond wire, rate-equation VCSEL in Verilog-A, photodiode and TIA |
| `benches/` | block decks, bench scripts, lane bench, measurement code, behavioural blocks, sizing tables |
| `model/` | the trace's S21 and pulse response from its RLGC constants |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, cases the project wrote (`cases/`) |
| `doc/` | datasheet, design review, design failures, plots |
