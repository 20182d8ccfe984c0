<!--
  README.md  Nesqo quadrature LC oscillator IP
-->
# Nesqo

Nesqo is a 2.44 GHz quadrature LC oscillator IP on SKY130 for the 2.4 GHz radio of a
wearable health-monitoring chip. It is a source-injection parallel-coupled QVCO
(SIPC-QVCO, after Choi, Shin and Lee, "A Low-Phase Noise LC-QVCO in CMOS Technology",
Section II). Two NMOS cross-coupled LC cores (I and Q) are locked in quadrature by four
source followers. Each follower is driven from the other core's tank and injects into
one switching transistor's source node, with its drain at VDD, so its flicker noise never
flows through a tank. The I core is driven by +Q and the Q core by -I, and the lag of
each follower into its capacitive source node selects Q leading I by +90 degrees.

The oscillator sits beside the chip's baseband logic, so supply pushing sets most sizes.
The varactor gates, the coupling midpoints (VBM) and the buffer inputs are biased from
ground, so that a supply step never reaches a tank through them. The band switches' bias
VBS is the exception. It sits one PMOS source-gate voltage below VDD, because the switch
gates are driven from VDD, and a closed switch then keeps its on-resistance at any
supply. The tail is a cascoded mirror, so the swing stays set by current down to 1.71 V.

## 1. Block diagram

The figure shows one tank side per inductor half and the follower wiring.

```
 VDD ─────┬────────┬──────────── centre taps ─────────────┬────────┬──────
        L_IP     L_IN        (ind_q10, outside the core)  L_QP     L_QN
          │IPT     │INT                                    │QPT     │QNT
   var_I, band_I                                  var_Q, band_Q
   M1 d=IPT g=INT s=S1    M2 d=INT g=IPT s=S2    M3 d=QPT g=QNT s=S3    M4 d=QNT g=QPT s=S4
          S1 ──CDEG── S2                                 S3 ──CDEG── S4
   F1 g=QPT s=S1  F2 g=QNT s=S2                   F3 g=INT s=S3  F4 g=IPT s=S4  (drains at VDD)
          T1           T2   ◄── nesqo_tail: 4 cascoded 1.9 mA branches, EN ──►   T3           T4
   IPT, INT ─► nesqo_buf ─► IP, IN ─► mixer_lo     QPT, QNT ─► nesqo_buf ─► QP, QN ─► mixer_lo
```

## 2. Blocks

The leaf cells are xschem schematics in `xschem/`, netlisted by the build. The levels
above them are hand-written SPICE in `spice/`.

| Cell | View | Content |
|------|------|---------|
| `nesqo_pair` | xschem | M1 and M2 nfet_01v8 (W 110 um, L 0.15 um), bodies at their own sources, CDEG as two anti-parallel cap_mim_m3_1 halves of 0.32 pF |
| `nesqo_follower` | xschem | one nfet_01v8 (W 44 um), drain at VDD, body at source |
| `nesqo_var` | xschem | eight inversion-mode pfet_01v8 varactors per side (W 216 um each, S = D = VTUNE, wells at VW), gates at VSS through poly, two series MIMs with the midpoint at VBM |
| `nesqo_band` | xschem | three binary bits of 9.77 um MIM units with their top plates on the tank, differential nfet_01v8 switches (W 130 um) with body at VBS, gate drivers on VDD |
| `nesqo_tail` | xschem | cascoded mirror into T1 to T4 of 1.875 mA each, RC filters on the mirror gate (RF about 1.1 MOhm with 20 pF of MOS capacitance, corner near 5 kHz) and on the cascode gate bias (RV, near 45 kHz), EN gating, always-on VBM, varactor well (VW, about 1.42 V at tt) and buffer bias legs, VBS one PMOS source-gate voltage below VDD, and second RC sections near 6 kHz after the VW and VBS legs |
| `nesqo_buf` | xschem | CML pair, MIM-coupled inputs biased from VBM, poly loads, 1.2 mA tail gated by EN, 65 fF on the EN inverter's output against the EN edge's kick |
| `nesqo_core` | SPICE | both pairs, four followers, tail, varactors and band banks: the drawn block, which every bench simulates from its extraction |
| `nesqo_core_wired` | SPICE | the schematic core with the faithful extraction's wire loads (about 370 fF per tank node and 255 fF per source node), for the schematic power bench only (`spice/nesqo_wires.spice`) |
| `nesqo` | SPICE | the IP: core, four inductor halves and two buffers |
| `nesqo_ctrl` | SystemVerilog | control logic: EN passed through, band code registered on the 16 MHz clock, ready from a start-up count (`rtl/`) |
| `nesqo_model` | SystemVerilog | real-number model of the LO, fitted per corner by the model bench (`model/`) |
| `ind_q10` | SPICE model | 2.0 nH tank half with series R for Q = 10 at 2.44 GHz at every corner |
| `mixer_lo` | SPICE model | next stage: a Gilbert mixer's LO port, two nfet_01v8 pairs on 0.25 mA tails, poly loads, 30 fF per pin |

## 3. Pins

The IP has the pins below.

| Pin | Direction | Level | Function |
|-----|-----------|-------|----------|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, inductor centre taps at VDD |
| IREF | input | 100 uA into the pin | reference current |
| EN | input | CMOS 1.8 V | 1 oscillates, 0 turns the tails and buffers off while the bias legs stay on |
| B[2:0] | input | CMOS 1.8 V | band code, a higher code adds capacitance |
| VTUNE | input | 0.2 to 1.6 V | fine tuning, ground-referred |
| IP, IN, QP, QN | output | CML | LO into the mixer, Q leads I by +90 degrees |

## 4. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds every figure at the four
corners with its source (extracted, schematic or model), the tuning curves, the
phase-noise estimate with its block shares and Leeson's comparison, start-up and the
I/Q waveforms, pushing against VDD and against the ripple, the model's fit, the control
logic's results, the layout and the changes from the 0.25 um original. The table below
sums up the one `.ci/run` on a clean clone of 7e12b82 that the datasheet quotes, with
the core simulated from its extraction. Rows marked open are on the pending list. The
mismatch samples are the exception to the column's four corners: they ran at tt with
band 4 at VTUNE 0.9 V and at ss_cold with band 2 at VTUNE 0.2 V.

| Figure | Limit | Over the four corners | Status |
|--------|-------|-----------------------|--------|
| LO swing at the mixer input, differential peak to peak, the smaller of I and Q (V) | at least 0.6 | 1.121 to 1.301 | met |
| Phase noise at 1 MHz (dBc/Hz, estimate) | at most -110 | -114.9 to -112.9 | met |
| Phase noise at 100 kHz (dBc/Hz, estimate) | at most -85, stretch | -87.7 to -83.3 | stretch, missed at some corners |
| Tuning, lowest and highest frequency (GHz) | 2.36 to 2.52 covered | 2.238 and 2.561 at the worst corners | met |
| Quadrature error, 20 samples at tt, band 4, VTUNE 0.9 V (degrees) | at most 2.5 | 1.46 | met |
| Quadrature error, 20 samples at ss_cold, band 2, VTUNE 0.2 V (degrees, own row) | at most 2.5 | 1.22 | met |
| Start-up, EN to 90 % (ns) | at most 100 | 8.9 to 16.5 | met |
| Q lead 100 ns after EN (degrees) | 87.5 to 92.5 | 90.04 to 90.09 | met |
| Static supply pushing (MHz/V) | at most 20 | 3.35 to 9.46 | met |
| Pushing at 16 MHz ripple (MHz/V, own row) | at most 20 | 9.9 to 35.7 | open |
| Supply power at tt (mW), extracted and schematic | at most 20 | 18.04 and 18.30 | met |
| Largest terminal-pair voltage (V) | at most 1.95 | 1.934 to 1.939 | met |
| Model frequency error (%) | at most 1 | 0.171 to 0.193 | met |
| Logic bench failures, flow violations | 0 and 0 | 0 and 0 | met |
| Flow setup and hold slack (ns) | at least 0 | 4.114 and 0.103 | met |

That run, pinned to two cores of this machine (`taskset -c 0,1`) with an empty HOME,
took 99.5 minutes of wall time and 186.0 CPU-minutes (user and system) and exited 0,
with `signoff/nesqo.toml` SIGNOFF OPEN and `signoff/nesqo_core.toml` SIGNOFF PASS,
including pytest, the drawn core's DRC, LVS, extraction and its two benches, and the
four planted faults. The clean-clone run of 5148cc7 on two cores had taken 56.2
minutes and 104.0 CPU-minutes. The 20 samples at ss_cold add 16.6 minutes of
run-folder time, and the flow bench, whose work did not change, took 1.2 minutes
against 0.8 then, so much of the rest is this machine's own speed. The model bench
alone at ss_hot, pinned to one idle core of this machine, took 10.9 CPU-minutes, and
the same bench of 1693913 took 11.2 beside it. Both that and the run's 186.0
CPU-minutes are over the plan's budget of 10 CPU-minutes a command at one corner and
150 for the run (pending item `cpu-budget`). No run on more cores was made. The bench
times below are each bench's span of file times summed over its corners.

| Bench | Runs at each corner | Time, four corners | Longest corner |
|-------|---------------------|--------------------|----------------|
| osc | one 80 ns transient | 2.2 min | 0.6 min |
| tune | 24 transients of 40 to 45 ns | 25.3 min | 6.9 min |
| startup | one 125 ns transient, 20 samples at tt and 20 at ss_cold | 33.3 min | 1.0 min |
| startup_edge | two 125 ns transients | 6.8 min | 1.8 min |
| skew | one 80 ns transient | 2.9 min | 0.8 min |
| push | search, five 123 ns transients | 20.3 min | 5.3 min |
| pn | search, settle and stored state, injection, noise, AC and line-step runs | 13.4 min | 3.8 min |
| stress | one 195 ns sequence at each of two supplies | 9.7 min | 2.9 min |
| power_sch | one 80 ns transient, tt only | 0.6 min | 0.6 min |
| model | search, 12 tuning points, five 65 ns statics, three ripple runs, Icarus | 41.6 min | 12.5 min |
| cosim | one 190.5 ns transient with the logic through d_cosim | 6.3 min | 1.7 min |
| logic | two Icarus testbenches, tt only | 0.1 min | 0.1 min |
| flow | the stock OpenROAD flow, tt only | 1.2 min | 1.2 min |

The times are the span of file times in each run folder, summed over the corners, so
a command's work before it writes its first file (push's and pn's searches) is left
out, and they do not count the four planted faults, whose checks took 816 s and 63 s of
the wall time.

## 5. Drawn core

![Drawn core](doc/layout.png)

`layout/nesqo_core.tcl` draws `nesqo_core` in one Magic batch script from the kit's
device generators, with every wire drawn by the script (`make layout-plot` makes the
picture above from the built GDS). Each source node (S1 to S4) has its own deep n-well
holding its switching device and follower, in a cross of S1 S3 over S4 S2, with the
tail split in two halves under the cross and dummies at both ends; each half of the
cross holds one degeneration MIM of each pair. The Q bank and the right half of the
cross are drawn as mirror images of the I bank and the left half. Every MIM has its
top plate on the tank, and each band switch sits level with its unit's MIMs. Supply,
bias and control ports join on metal4 rows above the columns; every inner net shared
between columns joins on a metal5 row at the height of its straps. The tank rows lie
above the band switch nodes' rows, whose load on a tank would follow the band code,
each core's tank rows together and the two pairs 28 um apart (failure 58). The Q rows
lie above the I rows and load the Q tank more, so each I row runs 82 um of metal5 past
its last track, chosen on the simulated phase of the faithful extraction at every
band code and corner.

`layout/merge_fingers.py` turns Magic's extraction, in which every finger is a
device, back into one instance per device. Its capacitors come from the `.ext` files
read whole, one per pair of nets, because Magic's SPICE writers put every isolated
well's capacitance on one substrate name (failures 42 and 46). Each isolated well is the net
that its `merge` lines name (a source node's p-well is that node, the band wells VBS,
the varactor n-wells VW), each cell's capacitance to its substrate goes to the net of
that instance's substrate, and the top cell's substrate is VSS. `layout/ext_totals.py`
reads the same files separately and `make layout` fails when any net of the merged
netlist differs from its `.ext` total by more than 1 %, or holds a negative capacitor,
one from a net to itself, or one on a net that no device or port names. That netlist
is the one that `signoff/nesqo_core.toml` judges and that every bench of
`signoff/nesqo.toml` simulates.

## 6. Use

The build needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with its d_cosim
and Icarus libraries, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with NumPy, matplotlib and pytest, and
`signoff`, the project's sign-off tool.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

```
make osc            # the whole oscillator at tt, printing its figures
make check          # netlists, layout, pytest, signoff run on each configuration, pending list
```

`make tune`, `make startup`, `make startup_edge`, `make skew`, `make push`, `make pn`, `make power_sch`,
`make stress`, `make model` and `make cosim` run one bench, `CORNER=ss_hot` picks another corner and `SAMPLES=20` adds
the mismatch samples where a row asks for them. `make layout` builds the drawn core,
its LVS schematic and the merged extraction in `build/layout/`. `make blocks` runs the
block benches in `benches/blocks/` at tt, and `make crossings` runs them and `osc` at the
crossings of the corner ranges, outside CI (results in `doc/crossings.rst`). The Makefile puts this
tree on `PYTHONPATH` for the bench scripts and stops with a message when NumPy or pytest
is missing. `make logic` runs the control logic's Icarus testbenches and `make flow` takes it through
the stock OpenROAD flow into `build/flow`. `make datasheet-plots` redraws the datasheet's
curves in `doc/` from the benches of a `make check` run (`RUN=` names another run's
`spec` folder). CI runs `.ci/run`, which installs what it uses and calls `make check`.

## 7. Verification

The benches are plain ngspice decks (`benches/*.sp`) or Python command benches
(`benches/*.py`) that write their own decks around the corner's models. Their
measurements are product code in `nesqo/`, with known-answer tests in `tests/`. Every
measurement window starts after a settle test, amplitude and frequency within 0.5 %
over 10 ns, and a run that does not settle fails. The start-up noise of `startup`,
`startup_edge` and their samples is sized at each corner from the `.noise` density of
the four tank nodes (`benches/startup_noise.ngs`). The limits are the specification's,
in `signoff/nesqo.limits.toml` and `signoff/nesqo_core.limits.toml`, and
`signoff/nesqo.toml` and `signoff/nesqo_core.toml` add the cells, benches and rows of
the project's own. Rows not met yet, and parts not built yet, are listed in
`signoff/pending`. Design failures met while building are in `doc/failures.rst`, and the
review findings with the runs that cover them are in `doc/design_review.rst`.

`pn` estimates phase noise as the sum of two parts. The ISF part follows Hajimiri and
Lee: one transient settles the oscillator at the 2.44 GHz setting and stores every node
voltage and inductor current, and each of the eight tank and source nodes then gets 10 fC
at twelve phases in one run started from that state (`.ic` with `uic`); the lasting
shift of the phase common to I and Q gives the ISF. Each device's noise current from
`.noise` at the operating point is mapped onto the eight nodes by `.ac` unit-current
runs. The direct-FM part covers the lines that set a tank capacitance (VW, VBM, VBS and
the four varactor gate returns): each line's sensitivity comes from a step at its own
node in short transients from the stored state, and its term is (Kv vn)^2/(2 fm^2) with
vn from `.noise`. The analysis is `nesqo/phase_noise.py`, whose known-answer tests
include an LC oscillator of known phase noise run through the whole chain and a
control line of known Kv. The bench also prints the inductor's Q, the 1/f^3 corner and
Leeson's figure from the loaded Q, the tank amplitude and the noise factor that it
measures.

`push` runs at a 4 ps maximum step and measures static pushing over 200 cycles. At
half that step (`benches/push.py --max-step 2e-12`, extracted core, b2cd0f8) the static
pushing moved from 5.861 to 5.825 MHz/V at tt and from 9.602 to 9.548 at ss_cold, and
the 16 MHz pushing, then measured in `push` over two ripple periods, from 30.71 to 29.85
MHz/V at tt and from 38.91 to 39.78 at ss_cold. The model bench now measures it over one
period at the same step.

The model bench (`benches/model.py`) searches the 2.44 GHz setting at its corner,
simulates the extracted core (a tuning table, band-bit steps, five supplies, sine ripples
at 12 and 32 MHz and the 16 MHz square), fits the model with `nesqo/model.py` and runs it
in Icarus at points that the fit did not use. `logic` runs the control logic around the
model in a self-checking Icarus testbench and a reset test that fails on any unknown
output. `flow` takes the logic through the stock OpenROAD flow on sky130hd and times the
routed result at the slow and fast Liberty corners with a 5 % derate. `cosim` runs the
logic in Icarus through ngspice's d_cosim, driving the band pins of the whole circuit
through bridges with 200 ps edges, and changes the band on a clock edge mid-run.

Each planted fault is a patch in `tests/faults/` with a `[[fault]]` entry in the
configuration that it targets: the Q buffer's outputs exchanged at the top level (row
`sequence`), the varactor well leg returned to VDD in the schematic and the layout script
together (row `model_ks`), two wires of a pair device exchanged in the layout script
(LVS), and the band code registered on the falling clock edge (row `logic_bench`).
