# Khamix

Khamix is a double-balanced, inductorless downconversion mixer IP for a multi-band OFDM
ultra-wideband receiver on IHP SG13G2. Each RF side drives a complementary common-source pair
(sg13_lv NMOS and PMOS sharing one current), whose summed RF current leaves the shared drain
through a MIM capacitor into one pair of an NMOS switching quad. The quad has its own mirrored
sinks. The IF develops across a differential rppd load fed by PMOS sources, one of them at its
middle, whose gates a five-transistor OTA drives to hold the IF common mode. A cross-coupled
NMOS pair with a MIM between its sources cancels part of the IF capacitance, so the load can be
raised while the IF pole stays near 500 MHz. A cascode mirror from a 100 uA reference biases
everything, with the transconductor's reference held at the level of its shared drain.

```
   RFP  RFN                                   LOP  LON
    |    |                                     |    |
 [term] rppd to VSS                      2 pF MIMs, rhigh feeds from VLOB
    |    |  1.35 pF MIMs                       |    |
 [gm]  NMOS 63u + PMOS 105u per side, X        |    |
    |    |  Cc 3.5 pF                          |    |
 [quad] SP, SN with sinks  <----- switches ----+----+
          \  /
       IFP    IFN  <- [load] PMOS sources, 2 x rppd across, a source at MID
            |      <- [nic]  cross-coupled NMOS, 0.8 pF between the sources, sinks
 [cmfb] rhigh sense -> 5T OTA -> load gates
 [bias] IREF -> mirror held at the X replica -> VBN VBQ VBT VLOB VREF
        PD -> Schmitt stage, inverter -> PDI, PDBI to every power-down switch
```

The circuit is hand-written SPICE, one block a file under `ip/`. The levels `khamix_core` and
`khamix` wire the blocks together, and `benches/` holds one plain ngspice deck for each bench
that the limits name. Every block is drawn in gdstk, one script a block under `layout/` named
as in `ip/`, from devices that the kit's PCells make one at a time, with the shared drawing
helpers in `layout/draw.py`. `layout/khamix_core.py` assembles the core (gm, quad, load, nic and
CMFB) from its blocks. The termination (`layout/khamix_term.py`) is two rppd mirrored about the
centre line inside a substrate ring. The bias block (`layout/khamix_bias.py`) is an NMOS and a
PMOS row with the matched groups interleaved between dummies, its resistors beside them and the
decoupling capacitors above and below a substrate ring. The whole mixer simulates all three
extracted, and only the wires between the blocks remain as estimated loads in `ip/khamix.spice`.

A pin PD powers the mixer down. It enters the bias block through a Schmitt stage and an
inverter on the mixer's own VDD, whose two phases drive a switch on every bias line, cut the
error amplifier's tail, the start-up follower's drain and both ends of the VREF divider, and
pull the load sources' gates to VDD. No DC path from VDD remains, and the reference's path
is open.

![The drawn core](doc/khamix_core.png)

![The drawn bias block](doc/khamix_bias.png)

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, every row of the
specification with its worst and typical figure, and the main curves. Every row is met at the
five corners of the locked limits in the sign-off run of `make check`, apart from the stretch
row nf_dsb_stretch at ss_hot_bcs, which gates nothing. The transistor rows simulate the drawn
core's design view (`make extract`: the extracted netlist with its fingers joined and each gate
behind the resistance of its drawn poly and contacts) with the drawn bias block (its fingers
joined too) and the drawn termination. The model rows come from the Python model, which runs its own block decks on that
same netlist (`doc/model.rst`).

| Row | Limit | Worst | Typical (tt) | From |
|---|---|---|---|---|
| function_tt, gain at 6072 MHz | at least 7 dB | 12.84 dB (tt) | 12.84 dB | transistors |
| conversion_gain, 3432, 6072, 7656 MHz | at least 7 dB | 10.08 dB (ss_hot_bcs); 9.19 dB finger by finger | 12.13 dB | transistors |
| if_flatness | within 1 dB | -0.62 dB (ss_hot_bcs) | -0.31 dB | transistors |
| iip3_model | at least -14 dBm | -5.34 dBm (ss_cold) | -2.04 dBm | model |
| iip3_tt, transient two-tone | at least -14 dBm | -2.01 dBm (tt) | -2.01 dBm | transistors |
| s11, 3.1 to 8 GHz | at most -8 dB | -10.11 dB (ff_cold); -9.08 dB finger by finger (ff_cold) | -10.49 dB | transistors |
| s11_stretch | at most -10 dB | -10.11 dB (ff_cold); missed finger by finger at every corner | -10.49 dB | transistors |
| cmfb_phase_margin | at least 55 deg | 77.4 deg (ff_cold) | 81.0 deg | schematic blocks |
| if_offset, 3 sigma of 30 samples at tt | within 30 mV | 11.39 mV (tt) | 11.39 mV | transistors |
| nf_dsb, 6072 MHz | at most 14 dB | 12.38 dB (ss_hot_bcs) | 10.58 dB | model |
| nf_dsb_stretch | at most 12 dB | 12.38 dB (ss_hot_bcs, missed there alone) | 10.58 dB | model |
| power, LO applied | at most 12 mW | 9.27 mW (tt) | 9.27 mW | transistors |
| startup, settled on the live operating point, 100 uA from an ideal source present from the start (from a PMOS mirror that comes up with the supply, about as long as startup_late_reference) | at most 1000 ns | 476 ns (ss_cold) | 316 ns | transistors |
| model_agreement | within 1 dB | +0.35 dB (ss_cold) | +0.19 dB | model and transistors |
| gate_conductance (project) | at least -5 mS | 0.55 mS (ss_cold) | 0.69 mS | transistors |
| cmfb_margin_grounded_load (project) | at least 55 deg | 77.4 deg (ff_cold) | 81.0 deg | schematic blocks |
| iip3_every_corner (project) | at least -14 dBm | -4.97 dBm (ss_cold) | -2.01 dBm | transistors |
| nic_stability (project), kick decay ratio | at most 0.5 | 3.8e-6 (ss_cold) | 1.6e-7 | transistors |
| bias_loop_overshoot (project), 0.5 pF on IREF | at most 15% | 9.84% (ff_cold) | 3.38% | transistors |
| bias_loop_settled (project) | at most 1% | 0.006% (ss_cold) | 0% | transistors |
| startup_late_reference (project), IREF from a PMOS mirror 1 us late | at most 1000 ns | 737 ns (ss_cold) | 420 ns | transistors |
| hop_settling (project), 6600 to 7656 MHz | within 0.1 dB | +0.0035 dB (ss_hot_bcs) | +0.0002 dB | transistors |
| lo_leakage (project), 7556 MHz, 30 samples at tt | at most -50 dBm | -69.74 dBm (sample 11) | | transistors |
| pd_current_tt (project), powered down, LO applied | at most 1 uA | 0.12 uA (tt) | 0.12 uA | transistors |
| pd_current (project), the same at every corner | at most 10 uA | 0.59 uA (ss_hot) | 0.12 uA | transistors |
| wake (project), PD falling to the live operating point | at most 1000 ns | 754 ns (ss_cold) | 436 ns | transistors |
| core_conversion (core configuration) | at least 7 dB | 12.12 dB (tt) | 12.12 dB | extracted, Magic's fingers |
| term_resistance (termination configuration), per side | 40 to 56 ohm | 42.1 ohm (ss_hot_bcs), 49.9 ohm (ss_hot) | 46.0 ohm | extracted |
| gm_current (bias configuration), a transconductor side on VBN | 2.4 to 2.9 mA | 2.645 mA (ff_cold), 2.662 mA (ss_cold) | 2.652 mA | extracted |

The quad now runs at half its former current, 0.625 mA a side, and a third of the load's
current enters at MID, the middle of the two rppd halves, where the noise of its source stays
common mode. Together they took the model's noise figure at ss_hot_bcs from 13.51 to 12.37 dB
and the power at tt from 10.97 to 9.27 mW. They cost S11 (-10.89 dB worst before) and IIP3
(+0.48 dBm at tt before), because the quad's input impedance and its RF current against its DC
current both rose (`doc/failures/noise_figure.rst`). The common-mode loop is opened inside the
core, so the `cmfb` bench builds the mixer from the schematic blocks. The offset row runs on the
extracted core with one mismatch draw per drawn device.

The drawn gates are contacted at one end, one cut a finger, which gives 3.5 ohm on a
transconductor NMOS, 5.2 ohm on its PMOS and 3.8 ohm on a switch (`layout/gate_resistance.py`
on the GDS, with the kit's sheet and contact resistances). The kit's RF mode finger by finger
gives about the same, while on the joined netlist it puts a fixed 40 ohm on every NMOS instance
whatever its fingers, a scaling that is disputed, so the design stands on the design view and
states the RF mode beside it (`doc/extraction.rst`). `make views` runs the benches and the
model on each view. Magic's finger by finger netlist is the pessimistic bound for the input
capacitance: S11 reads -9.08 dB at worst there, so s11_stretch is met on the design view only.

Three project rows hold the mixer as a receiver runs it: the start-up with the reference
arriving 1 us after the supply from a PMOS mirror with 0.5 pF on the pin, a phase-continuous
band hop of the LO and RF, and the LO leaking out of the RF pins over 30 mismatch samples.
With that pin capacitance the bias loop rang, so the bias block gained its own 0.5 pF on IREF
and a zero in the VBN decoupling (`doc/failures/bias_reference_pin.rst`). The start-up rows
judge settling against the live operating point of the same deck, which must itself be live,
so a mixer that stays dead misses. The two-tone bench settles the IF drift for 150 ns before
its window and prints the IM3 slope from a second level.

Three project rows hold the power-down mode: the supply current powered down with the LO
running, read from a transient with the reference from the same PMOS mirror counted apart, and
the wake from PD falling to the live operating point, started from where a long power-down
leaves every node. The cases of the design review (power-down held through the supply ramp,
entered while running, with the reference away, slow PD edges, PD at 1.2 V with VDD at
1.32 V, the leakage at ff, 1.32 V and 85 C, and VREF's droop) run by `make pd_cases`, and
their figures are in the datasheet and the design review. With the bias block simulated from
its layout, the bias loop's overshoot at ff_cold reads 9.84%, against 7.55% with its schematic
and the row's 15%.

`signoff run` ends SIGNOFF PASS on all four configurations: `signoff/khamix_core.toml` (DRC
clean, LVS matched, the core row met, the planted layout fault caught),
`signoff/khamix_term.toml` (DRC clean, LVS matched, 42.1 to 49.9 ohm per side),
`signoff/khamix_bias.toml` (DRC clean, LVS matched, 2.645 to 2.662 mA in a transconductor side
on its VBN) and `signoff/khamix.toml` (every row met, the four planted faults caught, each of
the bias block's planted in its schematic and its drawing alike). `signoff/pending`
lists what this revision leaves unmet beyond the rows. The design review is in
`doc/design_review.rst`, the gain loss chain in `doc/loss_chain.rst`, the corner crossings in
`doc/crossings.rst`, and the failure notes under `doc/failures/`.

## Tools

- `signoff`, the sign-off command installed on the build machine. It judges the benches, the
  layout and the planted faults against the limits, and its last line is the verdict. Only
  SIGNOFF PASS is signed off.
- ngspice 45, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. The PCell script runs
  under `$PYTHON_EXE`, which has KLayout's Python module.
- Python 3 with NumPy, gdstk, matplotlib and pytest.

## Use

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the tests of the project's own code, draws and extracts every block, runs
`signoff run` on `signoff/khamix_core.toml`, `signoff/khamix_term.toml`,
`signoff/khamix_bias.toml` and `signoff/khamix.toml`, and prints the open items. The tests run every bench's measurement on a behavioural stand-in with a known answer
(`tests/cases/`), the post-processors on synthetic data, the finger merge on a small
netlist, each step of the model on a stand-in with a known answer, and the plot script on
small inputs.

| Target | What it does |
|---|---|
| `make convert` | the mixer converting 3432, 6072 and 7656 MHz to 100 and 264 MHz at tt, on the core that it draws and extracts first |
| `make layout` | the drawn blocks, the core, the termination and the bias block under `build/layout/` |
| `make extract` | the core's extracted netlist, its fingers joined, and its design view with the drawn gate resistance, and the termination's and the bias block's extracted netlists, under `build/extracted/` |
| `make views` | `sparam`, `conversion` and the model on each view of the extracted core at the five corners, gathered into `build/views/views.csv`; `VIEWS`, `VIEW_CORNERS`, `VIEW_BENCHES` and `VIEW_JOBS` narrow or widen a run |
| `make render` | `doc/khamix_core.png` and `doc/khamix_bias.png` from the drawn core and bias block; `RENDER_CELLS` and `RENDER_DIR` picture other drawn cells, such as `khamix_term`, elsewhere |
| `make pd_cases` | the power-down cases of the design review on the whole mixer at the five corners, the leakage at ff, 1.32 V and 85 C, PD at 1.2 V with VDD at 1.32 V, and VREF's droop, under `build/pd_cases/` |
| `make blocks` | the block decks under `benches/blocks/` at tt, in plain ngspice |
| `make crossings` | the benches at the three corner crossings that CI leaves out |
| `make plots` | the model, conversion and sparam benches at the five corners, and the datasheet's plots from them (gain against RF, IF and LO power, compression, S11, noise figure) |

`make losses` gives the loss chain on the schematic netlists, because it reads devices by name
and an extracted core renumbers them.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | the blocks and the two levels above them |
| `benches/` | one deck for each bench that the limits and the project rows name, the core's deck, the loss-chain deck and the crossing script |
| `benches/blocks/` | block decks and the device characterisation |
| `layout/` | the drawing scripts and their helpers, the PCell script, the renderer, the finger merge, the gate resistance and the views |
| `model/` | the Python model, a command bench of signoff |
| `tools/` | post-processors for the two-tone, loop-gain, start-up, wake, power-down case, hop and leakage benches, the RF-mode gate deck and the views run |
| `tests/` | the tests of every measurement, their stand-in cases, and the planted faults |
| `signoff/` | the mixer's and the core's configurations, the termination's and the bias block's, the locked limits and the open items |
| `doc/` | the datasheet and its plot script, the model, the design review, the loss chain, the crossings, the extraction and the failure notes |
