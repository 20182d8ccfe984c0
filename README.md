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
| `nesqo_tail` | xschem | cascoded mirror into T1 to T4 of 1.875 mA each, RC filter on the mirror gate, EN gating, always-on VBM, varactor well (VW, about 1.45 V) and buffer bias legs, and VBS one PMOS source-gate voltage below VDD |
| `nesqo_buf` | xschem | CML pair, MIM-coupled inputs biased from VBM, poly loads, 1.2 mA tail gated by EN, 65 fF on the EN inverter's output against the EN edge's kick |
| `nesqo_core` | SPICE | both pairs, four followers, tail, varactors and band banks: the drawn block, which every bench simulates from its extraction |
| `nesqo_core_wired` | SPICE | the schematic core with estimated wire loads of 81 fF per tank node, for the schematic power bench only (`spice/nesqo_wires.spice`) |
| `nesqo` | SPICE | the IP: core, four inductor halves and two buffers |
| `ind_q10` | SPICE model | 2.0 nH tank half with series R for Q = 10 at 2.44 GHz and met5's tc1 |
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

The figures below come from one `.ci/run` on a clean clone of commit 212bba2, pinned to
two cores of this machine with `taskset -c 0,1`: `signoff run signoff/nesqo.toml` on the
schematic (leaf cells from xschem, estimated wire loads of 81 fF per tank node, the core
not yet simulated from its layout) at the four corners of the limits file. Phase noise
is an estimate, from the impulse sensitivity function and `.noise` densities at the DC
operating point. Rows marked open are on the pending list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|--------|-------|----|--------|---------|---------|--------|
| LO swing lo_vpp (V) | at least 0.6 | 1.291 | 1.244 | 1.418 | 1.210 | met |
| Supply power (mW) | at most 20, tt | 18.11 | | | | met |
| Lowest frequency (GHz) | at most 2.36 | 2.180 | 2.105 | 2.065 | 2.275 | met |
| Highest frequency (GHz) | at least 2.52 | 2.709 | 2.635 | 2.625 | 2.794 | met |
| Margin under 2.36 GHz (%) | aim 1.5 | 8.26 | 12.12 | 14.30 | 3.76 | met |
| Margin over 2.52 GHz (%) | aim 1.5 | 7.50 | 4.58 | 4.16 | 10.88 | met |
| Smallest band overlap (MHz) | at least 0 | 56.7 | 77.3 | 72.5 | 40.4 | met |
| Smallest Kvco (MHz/V, own row) | at least 5 | 27.8 | 51.26 | 6.59 | 13.77 | met |
| Start-up, band 4, EN to 90 % (ns) | at most 100 | 10.9 | 16.4 | 14.7 | 8.5 | met |
| Start-up, band 7 at 1.6 V and band 0 at 0.2 V (ns, own row) | at most 100 | 12.4 | 23.7 | 17.0 | 9.0 | met |
| Q lead at 100 ns, band 4 (degrees) | 87.5 to 92.5 | 90.00 | 89.99 | 89.99 | 90.00 | met |
| Q lead at 100 ns, edge settings (degrees, own row) | 87.5 to 92.5 | 89.97 | 89.95 | 89.95 | 89.98 | met |
| Phase error with Q inductors 0.1 % larger (degrees, own row) | at most 2.5 | 0.95 | 0.87 | 1.03 | 0.58 | met |
| Phase noise at 1 MHz (dBc/Hz, estimate) | at most -110 | -111.5 | -114.9 | -112.9 | -116.2 | met |
| Phase noise at 100 kHz (dBc/Hz, estimate) | at most -85, stretch | -78.1 | -82.9 | -79.0 | -84.3 | missed |
| Supply pushing (MHz/V) | at most 20 | 6.43 | 7.53 | 9.69 | 3.58 | met |
| Pushing at 16 MHz ripple (MHz/V, own row) | at most 20 | 25.6 | 35.9 | 42.0 | 10.2 | open |
| First ripple sideband (dBc, transistors) | | -39.8 | -36.9 | -35.5 | -47.8 | |
| Largest terminal-pair voltage (V) | at most 1.95 | 1.926 | 1.920 | 1.923 | 1.926 | met |

The mismatch rows ran 20 fixed-seed samples at tt. The quadrature error stayed at or
under 1.05 degrees (limit 2.5), Q led I by no less than 88.95 degrees at 100 ns, and
start-up took at most 10.76 ns. Every varactor well now sits on VW, a ground-referred
bias of about 1.40 V at tt from its own leg in the tail, which removed the Kvco fold
at ss_cold (-11.4 to +6.59 MHz/V) but raised the static pushing (0.89 to 9.69 MHz/V at
ss_cold, because VW still moves 0.18 to 0.21 V per volt of VDD) and the 16 MHz pushing,
which now misses its own row at tt as well (10.0 to 25.6 MHz/V); phase noise at 1 MHz
at tt moved from -112.4 to -111.5 dBc/Hz. The path of the ripple is the tank common mode
through the coupling MIMs to the varactor gates (failure 38). The real-number model, the
control logic and its flow are not built yet, so their rows are open.

The whole clean-clone run took 65.8 minutes of wall time on the two cores and
127.2 CPU-minutes (user), including pytest, the drawn core's DRC, LVS, extraction,
its two benches and both planted faults. The bench times below are from the earlier
eight-core run of commit 69a3bf3 (before the well bias), each bench's runs summed over
the four corners (one ngspice process per run, so wall time is CPU time).

| Bench | Runs at each corner | Time, four corners | Longest corner |
|-------|---------------------|--------------------|----------------|
| osc | one 80 ns transient | 1.5 min | 0.4 min |
| tune | 24 transients of 45 ns (90 ns where a point has not settled) | 22.0 min | 6.4 min |
| startup | one 125 ns transient, and 20 samples at tt | 2.0 + 10.1 min | 0.5 min |
| startup_edge | two 125 ns transients | 4.4 min | 1.2 min |
| skew | one 80 ns transient | 1.8 min | 0.5 min |
| push | band and VTUNE search, five 123 ns transients, one 185 ns ripple run | 21.3 min | 6.2 min |
| pn | search, 10 injection runs, noise and AC runs | 26.2 min | 7.9 min |
| stress | one 195 ns sequence at each of the corner's supply and vdd_max | 6.5 min | 1.9 min |

That eight-core run took 14.8 minutes of wall time and 96.5 CPU-minutes, of which
`signoff/nesqo_core.toml` (DRC, LVS, extraction and the core bench) took about 3
minutes. A clean-clone `.ci/run` of commit 3f79a35 (a 20 fF wire estimate on VW added)
on all eight cores took 17.2 minutes of wall time and 112.8 CPU-minutes, with the same
verdicts and rows open.

## 5. Drawn core

![Drawn core](doc/layout.png)

`layout/nesqo_core.tcl` draws `nesqo_core` in one Magic batch script from the kit's
device generators, with every wire drawn by the script. Each source node (S1 to S4)
has its own deep n-well holding its switching device and follower, in a cross of S1 S3
over S4 S2, with the tail split in two halves under the cross and dummies at both
ends. The I and Q banks sit on either side in mirrored column order, and every MIM has
its top plate on the tank. `layout/merge_fingers.py` turns Magic's extraction, in which
every finger is a device, back into one instance per device, with the capacitors of
Magic's flat netlist, and that netlist is the one that `signoff/nesqo_core.toml` judges
and simulates. `make layout-plot` makes the picture above from the built GDS.

In the two-core clean-clone run of commit 212bba2, `signoff run
signoff/nesqo_core.toml` passed DRC (KLayout deck and Magic), LVS, extraction,
`core_power` (13.76 mW at tt, extracted) and its planted layout fault, and ended
SIGNOFF OPEN on one row of the project's own: the bench `tank` reads the I and Q
cores' differential tank capacitance as 293.60 and 300.08 fF (extracted), 6.48 fF
apart against 2. The same bench finds up to 543 fF of extracted load on one tank node,
where the floorplan allowed 80 fF of wiring (failure 36). With that load, before the
well bias, the extracted core ran at 2.086 GHz in band 4 at tt, so the whole circuit's
benches still simulate the schematic core with its estimated wire loads; the pending
list carries that rule.

## 6. Use

The build needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Magic, netgen,
KLayout, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

```
make osc            # the whole oscillator at tt, printing its figures
make check          # netlists, layout, pytest, signoff run on each configuration, pending list
```

`make tune`, `make startup`, `make startup_edge`, `make skew`, `make push`, `make pn` and
`make stress` run one bench, `CORNER=ss_hot` picks another corner and `SAMPLES=20` adds
the mismatch samples where a row asks for them. `make layout` builds the drawn core,
its LVS schematic and the merged extraction in `build/layout/`. `make blocks` runs the
block benches in `benches/blocks/` at tt, and `make crossings` runs them and `osc` at the
crossings of the corner ranges, outside CI (results in `doc/crossings.rst`). The Makefile puts this
tree on `PYTHONPATH` for the bench scripts and stops with a message when NumPy or pytest
is missing. CI runs `.ci/run`, which installs what it uses and calls `make check`.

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

`push` runs at a 4 ps maximum step. At half that step, with `signoff sim ... push`
on the schematic, the static pushing moved from 0.567 to 0.547 MHz/V at tt and from
0.892 to 0.884 at ss_cold, and the 16 MHz pushing from 9.998 to 9.88 MHz/V at tt and
from 35.17 to 35.28 at ss_cold. Each planted fault is a patch in `tests/faults/` with a
`[[fault]]` entry in the configuration that it targets: the Q buffer's outputs
exchanged at the top level (row `sequence`) and two wires of a pair device exchanged
in the layout script (LVS).
