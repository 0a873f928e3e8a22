# Khamix

Khamix is a double-balanced, inductorless downconversion mixer IP for a multi-band OFDM
ultra-wideband receiver on IHP SG13G2. Each RF side drives a complementary common-source pair
(sg13_lv NMOS and PMOS sharing one current), whose summed RF current leaves the shared drain
through a MIM capacitor into one pair of an NMOS switching quad. The quad has its own mirrored
sinks. The IF develops across a differential rppd load fed by PMOS sources, whose gates a
five-transistor OTA drives to hold the IF common mode. A cascode mirror from a 100 uA reference
biases everything.

```
   RFP  RFN                                   LOP  LON
    |    |                                     |    |
 [term] rppd to VSS                      2 pF MIMs, rhigh feeds from VLOB
    |    |  4 pF MIMs                          |    |
 [gm]  NMOS + PMOS per side, shared drain X    |    |
    |    |  Cc 3.5 pF                          |    |
 [quad] SP, SN with sinks  <----- switches ----+----+
          \  /
       IFP    IFN  <- [load] PMOS sources, 2 x rppd across
            |
 [cmfb] rhigh sense -> 5T OTA -> load gates
 [bias] IREF -> cascode mirror -> VBN VBQ VBT VLOB VREF
```

The circuit is hand-written SPICE, one block a file under `ip/`. The levels `khamix_core` and
`khamix` wire the blocks together, and `benches/` holds one plain ngspice deck for each bench
that the limits name.

## Results

Schematic netlists with estimated wire loads, every row at the five corners of the locked
limits, from `signoff run signoff/khamix.toml`. Nothing is extracted yet, and the model is not
built. Rows marked open are in `signoff/pending`.

| Row | Limit | Worst figure | Corner | From |
|---|---|---|---|---|
| function_tt, gain at 6072 MHz | at least 7 dB | 7.92 dB | tt | schematic |
| conversion_gain, 3432, 6072, 7656 MHz | at least 7 dB | 4.81 dB (open) | ss_hot_bcs | schematic |
| if_flatness | within 1 dB | -0.79 dB | ss_cold | schematic |
| iip3_tt, transient two-tone | at least -14 dBm | +0.42 dBm | tt | schematic |
| iip3_model | at least -14 dBm | not built (open) | | model |
| s11, 3.1 to 8 GHz | at most -8 dB | -5.82 dB (open) | ss_cold | schematic |
| cmfb_phase_margin | at least 55 deg | 72.7 deg | ff_cold | schematic |
| if_offset, 3 sigma of 30 samples | within 30 mV | -15.1 mV | tt | schematic |
| nf_dsb | at most 14 dB | not built (open) | | model |
| power, LO applied | at most 12 mW | 10.95 mW | tt | schematic |
| startup | at most 1000 ns | 613 ns | ss_cold | schematic |
| model_agreement | within 1 dB | not built (open) | | model |
| gate_conductance (project) | at least -5 mS | 0.97 mS | ss_cold | schematic |
| cmfb_margin_grounded_load (project) | at least 55 deg | 72.7 deg | ff_cold | schematic |
| iip3_every_corner (project) | at least -14 dBm | -0.75 dBm | ss_hot_bcs | schematic |

The verdict is SIGNOFF OPEN. The gain at the hot corners and the input match are the open
design rows, and the notes under `doc/` give their causes and attempts. The gain loss chain
is in `doc/loss_chain.rst` and the design review in `doc/design_review.rst`.

## Tools

- `signoff`, the sign-off command installed on the build machine. It judges the benches
  against the locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with NumPy and pytest, for the bench post-processors and their tests.

## Use

```
python3 -m pip install -r requirements.txt
make convert
make check
```

`make convert` runs the mixer converting 3432, 6072 and 7656 MHz to 100 and 264 MHz at the
typical corner and prints its gain. `make check` runs the tests of the project's own
measurement code, then `signoff run` on `signoff/khamix.toml`, and prints the open items. The
tests run every bench's measurement on a behavioural stand-in with a known answer
(`tests/cases/`), and the post-processors on synthetic data.
`make blocks` runs the block decks under `benches/blocks/` at typical, and
`signoff sim signoff/khamix.toml losses --corner tt,ss_hot_bcs` gives the loss chain.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | the blocks and the two levels above them |
| `benches/` | one deck for each bench that the limits name, and the loss-chain deck |
| `benches/blocks/` | block decks and the device characterisation |
| `tools/` | post-processors for the two-tone, loop-gain and start-up benches |
| `tests/` | the tests of every measurement, their stand-in cases, and the planted circuit fault |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review, the loss chain and the design failure notes |
