# dietapline

dietapline is a fractional-N LO synthesizer IP for IHP SG13G2. It makes 2.90 to
3.04 GHz from a 125 MHz reference for the transceiver of a mixed-signal SoC,
from one 1.2 V supply (1.14 to 1.26 V) over -40 to 105 C. Its oscillator's
resonator is a compact tunable transmission line (CTTL): a tapped coil whose
switches, near its grounded centre, shorten the line to step the band, with a
MOS varactor for fine tuning. A MASH 1-1-1 modulator drives a 16-to-31
divider around 23.68, and a type-II charge-pump loop with a third-order
passive filter closes at about 1.3 MHz.

Circuits are hand-written ngspice subcircuits (cells/), logic is
synthesisable SystemVerilog (rtl/) with a real-number model of the analog
loop (tb/model/), benches are ngspice decks driven by Python (benches/), and
the measurement code, noise budget and linear loop model are Python
(dietapline/). doc/datasheet.rst is the datasheet; the other documents in
doc/ cover the logic and its registers, the design review, the design notes
and the corner crossings.

## 1. Block diagram

```
 ref_in -> [ref_buffer] -> ref_clock --+--> [pfd] --up/down--> [charge_pump] --> vctrl
                                       |      ^                  ^ trim, preset     |
                                       |      | feedback         |            [loop_filter]
                                       |   [divider] <-- [cml_buffer] <--+          | vtune
                                       |      ^ modulus (retimed)        |          v
                                       v      |                 [vco_core]=[coil]=[tap_array]
                                 [logic: MASH 1-1-1, registers]          |     code (band)
                                                                  [output_buffer] -> lo_p, lo_n
                  [bias] -> every analog block (currents, pump reference, presets, varactor bias)
                  [window_comparator] vctrl below 0.40 V / above 0.75 V -> logic
```

The coil's centre is grounded, so the tap switches see the full supply on
their gates, each through its own 100 kohm line filter. The cross-coupled
NMOS pair reaches the coil through 10 pF blocking capacitors, and each gate
is AC-coupled to the opposite side of the coil and DC-tied to its own drain
through a split resistor whose middle takes a small current, so the drain
sits below the gate. Each drain has its own feed, a short, wide PMOS source
under a thin cascode, mirrored from a cascoded replica. The feed and cascode
gates sit on capacitors to the supply behind large resistors, bypassed for
the first half microsecond after enable, so the supply's ripple and the
bias noise reach the feeds only well inside the loop band. The logic searches the
band by counting the divider at modulus 16 with a snapshot of its cell
outputs (about 1 MHz a count), trims the pump from the gain of the half of
the control range where the target falls, and detects lock and slips.

## 2. Results

The datasheet, doc/datasheet.rst, gives these figures with their plots,
the supply-induced jitter sweep, the spurs, power, area and layout.

The table below gives where every row of the specification stands. Every
figure comes from one run of `signoff run signoff/dietapline.toml` in a
clean clone through .ci/run (commit 7ffec8b), with the tap array as its
extracted layout (capacitance only) and every other block as its
schematic. The CI run of e872ebf gave the same figures but for the model
bench at fast, which stopped on its time-out there. Model
figures are estimates from block simulations at the same corner. Rows that
miss, and parts not built yet, are listed with their reasons in
signoff/pending.

| Row | Limit | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| band_low | at most 2.90 GHz | 2.772 | 2.698 | 2.851 | vco bench, extracted array |
| band_high | at least 3.04 GHz | 3.281 | 3.184 | 3.389 | vco bench, extracted array |
| band_overlap | at least 20 % | 42.4 | 41.0 | 43.6 | vco bench, extracted array |
| jitter | at most 1.5 ps rms | 1.27 | 1.17 | 1.35 | model bench, estimate: .noise densities, the impulse sensitivity function for the tank's own noise, measured sensitivities (DC offset and tones) for the bias nodes |
| jitter_stretch | at most 1.2 ps rms (stretch) | 1.27 | 1.17 | 1.35 | model bench, as jitter |
| ref_spur | at most -42 dBc (slow) |  | -60.7 |  | refspur bench, worst of 8 mismatch samples (-64.7 to -60.7), extracted array's gain |
| frac_spur | at most -45 dBc (stretch) | -62.3 | -64.8 | -60.7 | model bench |
| supply_dj | at most 4 ps p-p | 1.44 | 3.22 | 2.27 | model bench, 10 MHz supply tone on the oscillator at the 2.96 GHz lock point |
| bandwidth_low | at least 1.0 MHz | 0.94 | 0.73 | 1.10 | model bench, every code and 50 mV step, logic's trim |
| bandwidth_high | at most 2.0 MHz | 1.51 | 1.48 | 1.61 | model bench, as bandwidth_low |
| phase_margin | at least 50 deg | 57.4 | 54.8 | 57.9 | model bench, as bandwidth_low |
| lock_time | at most 25 us | 20.5 | 20.6 | 20.1 | model bench, SystemVerilog model around the real logic, block runs at the corner |
| lock_typical | at most 50 % (typ) | 10.7 |  |  | loop bench, settling run (transistor PFD, pump, filter, bias; behavioural oscillator and divider) |
| lock_corners | at most 50 % | 10.7 | 12.7 | 13.7 | loop bench, as lock_typical |
| lock_count | at most 0 | 0 | 0 | 0 | loop bench, ten cycles of the whole loop on transistors |
| settle | at most 20 ppm | 3.6 | 11.5 | 10.2 | loop bench, settling run |
| agreement | at most 20 % | 2.0 | 2.8 | 2.8 | loop bench, model against the settling run on a phase step |
| power | at most 90 mW (typ) | 8.14 |  |  | loop bench, ten cycles of the whole loop on transistors |
| logic_bench | at most 0 failures | 0 |  |  | logic bench, Icarus, model on synthetic curves |
| logic_reset | at most 0 unknowns | 0 |  |  | logic bench, Icarus reset test |
| route | 0 violations | 0 |  |  | flow bench, stock OpenROAD flow at slow and fast |
| setup_slack | at least 0 ns | 0.0215 |  |  | flow bench, worst of slow (0.0215) and fast (0.212) with a 5 % derate |
| hold_slack | at least 0 ns | 0.0419 |  |  | flow bench, worst of slow (0.071) and fast (0.0419) with a 5 % derate |

The project adds rows of its own, given below from the same run. band_step
holds every band code to a rise in frequency over the one below, so that a
tap switch always shortens the line. band_margin is the room that the
lowest-gain band leaves at the mid preset for half its step, search error,
pushing and drift, with the drift read from settled runs. supply_dj_bands
holds the supply-induced jitter on the bands that are most sensitive to
the supply, not only on the one that locks 2.96 GHz. The pump rows hold
its currents matched over the lock range, and lock_correction checks that
ten cycles of the whole loop on transistors pull the phase back.

| Row | Limit | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| band_step | at least 0.5 % | 1.12 | 0.82 | 1.20 | vco bench |
| band_margin | at least 0 MHz | -8.5 | -19.4 | -23.1 | vco bench, settled drift runs with the coil's Q following the temperature, worst of f(mid) and half a step either side |
| supply_dj_bands | at most 4 ps p-p | 1.03 | 2.45 | 2.41 | supply bench, 10 MHz supply sine on the bands of worst static pushing that carry a channel and the 2.96 GHz band |
| pump_mismatch | at most 3 % | 0.98 | 1.09 | 0.95 | pump bench |
| pump_droop | at most 3 % | 0.89 | 0.95 | 0.92 | pump bench |
| pump_bleed_low | at least 12 % | 14.98 | 14.97 | 14.98 | pump bench |
| pump_bleed_high | at most 18 % | 15.02 | 15.00 | 15.02 | pump bench |
| lock_correction | at most 0 | 0 | 0 | 0 | loop bench, ten cycles on transistors |
| netlist_bench | at most 0 failures | 0 |  |  | flow bench, 33 cases of the logic bench on the synthesized netlist (zero delay) |
| netlist_reset | at most 0 unknowns | 0 |  |  | flow bench, reset test on the synthesized netlist |

The vco bench also prints local_gain_ratio_max, the largest ratio of local
gains at 50 mV steps within one band (1.53, 1.80 and 1.58 at typ, slow and
fast), which is why the least crossover misses. Band 0's settled drift
from -40 to 105 C is -12.4, -24.3 and +23.9 MHz at typ, slow and fast,
against a room less half a step of 7.4, 9.3 and 6.8 MHz (datasheet,
section 4.4). The loop bench prints the power of every analog block, which
sums to the total (vco_core 2.50 mW and output_buffer 2.39 mW of 8.14 mW
at typ). The jitter figure is broken out by source in the model bench's
output and plotted in doc/img/phase_noise.png. The whole loop on
transistors for forty cycles (`make loop-long`, outside CI) gave a lock
error of 15.0 % at typ with no count error in one run by hand, made before
the presets moved to 0.40 and 0.75 V and not repeated since.

The tap array is drawn (layout/tap_array.py, `make gds`), 66.0 by 193.8 um
(12,793 um2, tap_array.area_um2 from signoff). Its own configuration,
signoff/tap_array.toml, checks DRC (no violation) and LVS (a match), catches
the layout fault (one switch gate left off its code line) and holds its row
tap_step: the least band step of the extracted array on the coil model is
1.18, 0.93 and 1.18 % at typ, slow and fast (at least 0.5 %). `make
extracted` joins the fingers that Magic writes apart back into whole
devices, and every bench of the synthesizer that holds the array simulates
that extraction, so the band, loop and model figures above come from the
extracted array with the other blocks as schematics.
doc/img/tap_array_layout.png shows the layout (`make layout-plot`).
The whole IP comes to about 0.44 mm2 without the coil, by `make area`
(tools/area.py): the drawn array, the other analog blocks from their
devices (MIM plates as drawn, every other device at the ratio of drawn to
device area that the array shows, 3.3), and the logic's synthesized cell
area at 60 % utilisation (92,000 um2). The pump (0.14 mm2) and the filter
(0.11 mm2) take most of it, in their MIM capacitors, and the oscillator
core with its gate filters 0.04 mm2.

## 3. Use

Two commands run everything on a machine of this kind:

```
make signoff      # the tap array's GDS and extraction, then both sign-off configurations
make test         # the tests of the measurement code, model and benches' arithmetic
```

`make signoff` draws the tap array (`make gds`), extracts it with whole
varactors (`make extracted`), and runs `signoff run` on
signoff/tap_array.toml (DRC, LVS, the array's own row and the layout
fault) and on signoff/dietapline.toml (every bench at typ, slow and fast,
the logic, the flow and the planted faults). `signoff` is a tool that the
project needs; it is installed on the machine, not in this repository.
Only SIGNOFF PASS on its last line is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, and the target passes on
either. `.ci/run` installs the Python packages, runs `make test` and `make
signoff`, and prints the sign-off's wall and CPU time and then
signoff/pending. Its run of commit ae6b11e took 54.2 minutes of sign-off
on 8 cores and 216.1 CPU-minutes, both configurations, the flow and every
planted fault included, over the budget of about 150 (ci_time in
signoff/pending). The run of e872ebf, with the settled drift runs added to
the vco bench, ended with the model bench at fast past its time-out of 30
minutes, and with it the filter fault, after 95.0 minutes of sign-off and
441.4 CPU-minutes; the time-outs have since been raised from that run's
wall times (design notes, 14.4). The .ci/run of commit 835333c, with the
raised time-outs, made on a clean clone when that work was handed in,
passed in 6994 s of wall time, close to CI's limit of 120 minutes; its log
was not kept. The .ci/run of 7ffec8b, alone on an 8-core host, passed
(tap_array SIGNOFF PASS, dietapline SIGNOFF OPEN with 29 of 31 spec items
and 3 of 3 faults) after 106.6 minutes of sign-off wall and 494.5
CPU-minutes.

While designing, `make vco`, `make model`, `make supply`, `make loop` and
`make pump` run one bench at one corner (`CORNER=slow`), `make supply-sweep`
runs the supply sines of 1 to 100 MHz and the static step on the bands of
`SWEEP_BANDS` at slow and records doc/data/supply_sweep.csv, `make loop-long` runs forty cycles
of the whole loop on transistors from the last `make loop`, `make blocks`
runs every block deck under benches/blocks in its own folder, `make logic`
runs the modulator's testbench and the logic bench, `make flow` takes the
logic through the stock OpenROAD flow into build/flow and prints its
violations and slack (the flow bench runs the same script), `make
logic-netlist NETLIST=path` runs the logic bench on a gate-level netlist,
`make crossings` runs
the block decks and the oscillator bench at the corner crossings, and
`make plots` redraws doc/img from the last `signoff run` (the typical
corner) and the recorded sweep.

## 4. Files

| Folder | Contents |
|---|---|
| cells | one subcircuit a file; divider.sp and top.sp are parents that the benches include |
| benches | vco.py, model.py, supply.py, loop.py, refspur.py, pump.py and logic.py (the sign-off benches; supply.py --sweep is `make supply-sweep`), tap_steps.sp (the tap array's own deck), blocks/ (block decks) |
| dietapline | measurement code, oscillator and loop decks, noise budget, linear loop model, the logic model's interface |
| rtl | sequencer, frequency counter, lock detect, register block and MASH 1-1-1 modulator, with the modulator's d_cosim harness |
| tb | the real-number loop model (tb/model) and the logic testbenches |
| signoff | sign-off configuration, the locked limits, the pending list |
| doc | datasheet, logic, design review, design notes, corner crossings, plots (generated by tools/plots.py), data/supply_sweep.csv (generated by `make supply-sweep`) |
| layout | tap_array.py, the drawn tap array (klayout.db with the kit's PCells), written to build/gds; extracted.py, which joins the extraction's fingers |
| flow | run.sh, the stock OpenROAD flow on the logic with its configuration, constraints and slack script |
| tools | plots.py (doc/img), crossings.py (block decks at the corner crossings), area.py (area estimate), layout_plot.py (doc/img/tap_array_layout.png) |
| tests | pytest cases on synthetic signals; faults/ holds the planted test bugs |
