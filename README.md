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
   var_I, band_I, fixed C                         var_Q, band_Q, fixed C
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
| `nesqo_var` | xschem | inversion-mode pfet_01v8 varactors (S = D = B = VTUNE), gates at VSS through poly, two series MIMs with the midpoint at VBM |
| `nesqo_band` | xschem | three binary bits of 9.77 um MIM units with their top plates on the tank, differential nfet_01v8 switches (W 187 um) with body at VBS, gate drivers on VDD |
| `nesqo_tail` | xschem | cascoded mirror into T1 to T4 of 1.875 mA each, RC filter on the mirror gate, EN gating, always-on VBM and buffer bias legs, and VBS one PMOS source-gate voltage below VDD |
| `nesqo_buf` | xschem | CML pair, MIM-coupled inputs biased from VBM, poly loads, 1.2 mA tail gated by EN, 65 fF on the EN inverter's output against the EN edge's kick |
| `nesqo_core` | SPICE | both pairs, four followers, tail, varactors, band banks, fixed tank MIMs (the drawn block), and estimated wire loads of 81 fF per tank node |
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

The figures below come from one `signoff run signoff/nesqo.toml` of the schematic (leaf
cells from xschem, estimated wire loads, no layout), at the four corners of the limits
file. Phase noise is an estimate, from the impulse sensitivity function and `.noise`
densities at the DC operating point. Rows marked open are on the pending list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|--------|-------|----|--------|---------|---------|--------|
| LO swing lo_vpp (V) | at least 0.6 | 1.228 | 1.159 | 1.339 | 1.173 | met |
| Supply power (mW) | at most 20, tt | 15.46 | | | | met |
| Lowest frequency (GHz) | at most 2.36 | 2.215 | 2.150 | 2.093 | 2.334 | met |
| Highest frequency (GHz) | at least 2.52 | 2.651 | 2.537 | 2.541 | 2.769 | met |
| Smallest band overlap (MHz) | at least 0 | 34.5 | 39.9 | 51.2 | 27.2 | met |
| Start-up, EN to 90 % (ns) | at most 100 | 15.1 | 27.8 | 18.9 | 10.3 | met |
| Q lead at 100 ns (degrees) | 87.5 to 92.5 | 90.00 | 90.00 | 90.00 | 90.00 | met |
| Phase noise at 1 MHz (dBc/Hz, estimate) | at most -110 | -119.6 | -117.3 | -116.1 | -116.9 | met |
| Phase noise at 100 kHz (dBc/Hz, estimate) | at most -85, stretch | -98.5 | -89.9 | -83.4 | -85.5 | missed at ss_cold |
| Supply pushing (MHz/V) | at most 20 | 0.37 | 0.51 | 0.13 | 0.15 | met |
| Pushing at 16 MHz ripple (MHz/V, own row) | at most 20 | 7.6 | 21.6 | 20.6 | 7.4 | open |
| Largest terminal-pair voltage (V) | at most 1.95 | 1.836 | 1.750 | 1.760 | 1.922 | met |

The mismatch rows ran 20 fixed-seed samples at tt. The quadrature error stayed within
0.02 to 1.12 degrees (limit 2.5), Q led I by 88.88 to 90.98 degrees at 100 ns, and
start-up took 12.8 to 14.9 ns. The 2.44 GHz setting found by `push` and `pn` is band 3 at
VTUNE 0.580 V at tt, band 1 at 0.477 V at ss_hot, band 1 at 0.719 V at ss_cold and band 5
at 0.805 V at ff_cold. The ripple bench gives a first sideband of -50.4 dBc at tt and
-41.3 dBc at ss_hot from the transistors, while the specification's ripple row judges
the model, which is not built yet. `tune` prints `monotonic = 0` at ss_cold, where the
varactor folds back near VTUNE 0.2 V. The real-number model, the control logic and its
flow are not built yet, so their rows are open.

One corner of each bench took the times below on one core of this machine (tt, schematic).

| Bench | Runs | Time |
|-------|------|------|
| osc | one 80 ns transient | 22 s |
| tune | 64 transients of 35 ns | 10 min |
| startup | one 200 ns transient, and 20 more for mismatch | 1 min each |
| push | band and VTUNE search, then five 123 ns transients | 5 min |
| pn | search, 9 injection runs, 24 noise and AC runs, two at a time | 4 min |
| stress | six 120 ns transients | 3.3 min |
| ripple | one 160 ns transient | 45 s |

A whole `signoff run` took 20 to 30 minutes on 8 cores, about 230 CPU-minutes in all.

## 5. Use

The build needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with NumPy
and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

```
make osc            # the whole oscillator at tt, printing its figures
make check          # netlists, pytest, signoff run on each configuration, pending list
```

`make tune`, `make startup`, `make push`, `make pn` and `make stress` run one bench, and
`CORNER=ss_hot` picks another corner. CI runs `.ci/run`, which installs what it uses and
calls `make check`.

## 6. Verification

The benches are plain ngspice decks (`benches/*.sp`) or Python command benches
(`benches/*.py`) that write their own decks around the corner's models. Their
measurements are product code in `nesqo/`, with known-answer tests in `tests/`. The
limits are the specification's, in `signoff/nesqo.limits.toml`, and `signoff/nesqo.toml`
adds the cells and benches. Rows not met yet, and parts not built yet, are listed in
`signoff/pending`. Design failures met while building are in `doc/failures.rst`, and the
review findings with the runs that cover them are in `doc/design_review.rst`.
