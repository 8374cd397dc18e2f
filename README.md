# Tomrel

Tomrel is a 1.6 to 3.2 GHz clock synthesizer IP for the DRAM PHY of a memory
controller. It multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32 and
clocks the command, CK and DQS strobe paths. It is a supply-regulated ring PLL
with the zero-power feed-forward spur cancellation of Agarwal et al.,
"Zero-Power Feed-Forward Spur Cancelation for Supply-Regulated CMOS Ring PLLs"
(IEEE Transactions on VLSI Systems, 2018). Every analog block is hand-written
SPICE on the ASAP7 low-threshold FinFETs, from one 0.7 V ±5% rail over -40 to
105 °C. It is a pre-layout design on predictive models.

## Block diagram

```
refclk ─►┌─────┐ up,dn ┌────┐ vc ┌─────────────────┐ vc   ┌──────────────────────────┐ ring ┌──────┐ clkout
         │ pfd ├──────►│ cp ├───►│ lpf             ├─────►│ vco                      ├─────►│ obuf ├──► PHY clock tree
fbclk ─► └──┬──┘       └────┘    │ R1 C1 C2, vmid  │      │ fixed and tuning PMOS    │      └──┬───┘
  ▲     hold┘                    │ buffer, C_HF ─  │ ┌───┐│ from vl, 3-stage ring,   │       oe┘
  │                              │ ffx ─ R_HF ─ vl0├►│ldo├► 7-bit band bank,        │
  │                              └─────────────────┘ └───┘│ restorer ─► ck           │
  │  ┌──────────────┐   ┌───────────────┐          vl     └────────────┬─────────────┘
  └──┤ counter ÷M   │◄──┤ prescaler ÷4  │◄─────────────────────────────┘ ck
     └──────────────┘   └───────────────┘
```

The charge pump drives the control voltage vc on a second-order filter. The
ring runs from the regulator output vl through a fixed PMOS source, biased from
ibias and bypassed to vl, and a tuning PMOS whose gate is vc, so the ring
speeds up as vc falls. C_HF couples the filter's ripple into ffx, which the
regulator follows, so vl carries the ripple of vc and the tuning PMOS sees
little of it. The plan puts the notch at f_R = sqrt(f_HF · f_LDO) = 100 MHz
with f_HF at 14.3 MHz, and C_HF = 1.2 pF with R_HF = 9.1 kohm put f_HF at
13.96 MHz at tt (ff bench, CI ac01014). C_HF is larger than the plan's
0.8 pF because R_HF's noise reaches vl as kT/C_HF (Design failures, "Random
jitter over the row at the slow corner").

## Getting started

You need the machine's tools on PATH: ngspice, Icarus Verilog (iverilog,
vvp), Verilator, python3 with pip, and `signoff`, the sign-off command that
judges every row of the specification. Each of the two commands below first
installs the pinned Python packages of `requirements.txt`.

```
make sim     # the transistor loop bench at tt, with its figures
make test    # the unit tests, then signoff run signoff/tomrel.toml
```

`signoff` is a tool that this project needs and does not contain. Its last
line is the verdict, and only a run whose last line is SIGNOFF PASS is signed
off. While items stand in `signoff/pending`, a run ends SIGNOFF OPEN.
`make test` prints the run's CPU on the line after it. CI runs `.ci/run`, which checks
the tools, prints the pending list and calls `make test`.

## Results

The figures are on the schematic netlists of `blocks/`, with each bench's
fixed mismatch seed (20 mV threshold offset, 1 sigma, on every device).
Corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R +15%, C +10%) and ff
(0.735 V, -40 °C, R -15%, C -10%). Every row comes from "CI ac01014", the CI
run of that commit (`.ci/run` on a clean clone with an empty HOME). The model
rows come from the loop model fitted to block runs at the corner with the
loop's seed. The lock rows come from the loop bench's settling run, whose
ring and dividers are behavioural and fitted at the corner, and from ten
cycles of the whole transistor loop. Random jitter is an estimate from
simulated device noise and the ring's impulse sensitivity, with BSIM-CMG's
default noise parameters, because the kit's noise section is empty.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Slowest band at vc = 0.39 V | ≤ 1.6 GHz | 0.994 | 0.726 | 1.335 | ring, CI ac01014 |
| Fastest band at vc = 0.26 V | ≥ 3.2 GHz | 4.691 | 3.876 | 5.595 | ring, CI ac01014 |
| Smallest band overlap | ≥ 5% | 10.24 | 13.91 | 8.19 | ring, CI ac01014 |
| Divider miscounts over 20 release phases, fastest band | 0 | 0 | 0 | 0 | ring, CI ac01014 |
| Largest band step at vmid | ≤ 4% (project row) | 2.44 | 2.73 | 2.16 | ring, CI ac01014 |
| Band 0 at vmid, slower of the ring's and the loop's seeds | ≥ 3.264 GHz at ss (project row) | 4.215 | 3.621 | 4.889 | ring, CI ac01014 |
| Band 127 at vmid, faster of the ring's and the loop's seeds | ≤ 1.569 GHz at ff (project row) | 1.051 | 0.804 | 1.369 | ring, CI ac01014 |
| K_VCO/f at vmid, band nearest 3.2 GHz | 0.71 to 1.1 /V (architecture) | 1.02 | 1.29 | 0.75 | ring, CI ac01014 |
| Ring spread, twelve seeds, 1 sigma | ≤ 5% (project row) | 9.95 | 10.84 | 9.49 | ring, CI ac01014 |
| Ring drift at vt0, -40 to 105 °C, band 7 (information) |  | 1.51% | 0.91% | 2.74% | ring, CI ac01014 |
| Centring reach less drift, half a step and a count | ≥ 0 (architecture) | 4.41% | 4.25% | 3.01% | ring, CI ac01014 |
| Pump up/down mismatch, worst of the corner, cold and hot cases | ≤ 5% | 1.41 | 1.21 | 1.63 | cp, CI ac01014 |
| Pump current at the corner, vt at vt0 | 10 to 26 uA (project row) | 16.86 | 10.44 | 23.92 | cp, CI ac01014 |
| Pump current over the cold and hot cases, up and down (information) |  | 10.2 to 22.8 | 9.0 to 19.8 | 12.0 to 26.8 | cp, CI ac01014 |
| Cancellation at 100 MHz, band nearest 3.2 GHz | ≥ 10 dB tt, ≥ 6 dB | 17.15 | 22.79 | 13.54 | ff, CI ac01014 |
| f_LDO, ring oscillating, ff bench's seed | 700 MHz ± 30% (architecture) | 700.5 | 512.3 | 957.7 | ff, CI ac01014 |
| f_LDO, ring oscillating, loop's seed | 700 MHz ± 30% (architecture) | 639.6 | 463.9 | 872.0 | model, CI ac01014 |
| Regulator loop margin | ≥ 60° (architecture) | 87.9 | 85.9 | 89.0 | ff, CI ac01014 |
| Measured f_HF | 14.3 MHz (architecture) | 13.96 | 11.05 | 18.22 | ff, CI ac01014 |
| Phase margin, worst ratio | ≥ 55° | 58.6 (N 16) | 58.3 (N 16) | 58.7 (N 24) | model, CI ac01014 |
| Closed-loop bandwidth, worst ratio | 2.1 to 3.9 MHz | 3.45 (N 16) | 2.92 (N 32) | 3.64 (N 24) | model, CI ac01014 |
| Bandwidth along the ramps, lowest to highest | 2.1 to 3.9 MHz (architecture) | 2.77 to 3.49 | 2.92 to 3.58 | 2.72 to 3.64 | model, CI ac01014 |
| Search margin, worst ratio | ≥ 2% | 4.92 (N 32) | 6.06 (N 28) | 3.21 (N 32) | model, CI ac01014 |
| Lock time after band search, worst ratio | ≤ 3 us | 1.83 (N 32) | 2.45 (N 20) | 1.36 (N 16) | model, CI ac01014 |
| vc margin over the -40 to 105 °C ramps, centring on | ≥ 0 mV (project row) | 51.5 | 47.9 | 35.6 | model, CI ac01014 |
| Worst phase margin along the ramps, where the loop holds vt and vc | ≥ 55° (project row) | 58.5 | 56.3 | 58.7 | model, CI ac01014 |
| Centring loop unity-gain frequency | ≤ 10 kHz (project row) | 4.23 | 2.39 | 7.14 | model, CI ac01014 |
| Ring drift at vt0, -40 to 105 °C, band nearest 3.2 GHz (information) |  | 6.0% | 5.4% | 6.8% | model, CI ac01014 |
| Centring offset, 3 sigma over 20 seeds | ≤ 25 mV (architecture) | 22.3 | 22.8 | 22.3 | model, CI ac01014 |
| Bias noise above 1.9 MHz, relative | ≤ 1.2e-8 /sqrt(Hz) (architecture) | 1.50e-09 | 1.73e-09 | 1.45e-09 | model, CI ac01014 |
| Cold start to lock at N = 32, seven search steps (information) |  | 15.7 us | 16.1 us | 15.2 us | model, CI ac01014 |
| Random jitter, 10 kHz to 50 MHz (estimate) | ≤ 5 ps at ss | 3.89 | 5.74 | 2.95 | noise, CI ac01014 |
| Output duty, seed farthest from 50%, 20 seeds | 46 to 54% | 50.91 | 51.34 | 48.89 | duty, CI ac01014 |
| Output duty, nominal devices, and its spread (1 sigma) (information) |  | 50.03, 0.49 | 50.33, 0.51 | 49.71, 0.48 | duty, CI ac01014 |
| Lock: largest distance from settled, last 20 cycles | ≤ 5 ps | 0.15 | 0.00 | 0.34 | loop, CI ac01014 |
| Miscounted periods, wrong-sign cycles, ten transistor cycles | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, CI ac01014 |
| Charge-balance offset less the settled error | ≤ 2 ps (architecture) | 0.42 | 0.06 | 0.36 | loop, CI ac01014 |
| Locked transistor cycles, largest from their start offset | ≤ 5 ps (architecture) | 2.37 | 2.95 | 1.86 | loop, CI ac01014 |
| First reference spur, N = 32 | ≤ -35 dBc at ss | -76.7 | -70.7 | -93.4 | loop, CI ac01014 |
| Spur floor at 1.4 f_ref over the same record (information) |  | -103.0 | -86.9 | -86.5 | loop, CI ac01014 |
| Total power of the transistor loop | ≤ 14 mW at tt | 3.08 | 2.58 | 3.70 | loop, CI ac01014 |
| Model against transistors after a 50 ps step | ≤ 20% | 2.40 | 0.28 | 1.93 | loop, CI ac01014 |
| Logic bench failures, cases, unknowns after reset | 0, ≥ 8, 0 | 0, 29, 0 | | | logic, Verilator and Icarus, three parameter sets, CI ac01014 |

At ff the spur lies under its own floor, so its figure says only that the
spur is below about -87 dBc. Random jitter misses its row at ss by 0.74 ps
after three attempts, and the reason stands in `signoff/pending`. The full
table of every row at every corner with its margin, at the estimated and at
the doubled wire load, is in `doc/wires.rst`, from a run on the six-bit bank
that came before the seven-bit bank. The crossings of the ranges are in
`doc/crossings.rst`.

Four planted faults guard the design: `cp_hold_cap` (the pump's held-gate
capacitor written 2 fF) must fail `cp_window`, `cp_mirror_ratio` (the pump's
source written as a 16:1 mirror from icp) must fail `pump_current`,
`logic_lol_threshold` the logic bench, and `center_ct_digit` (C_T written
8 pF) the centring bandwidth row of the model bench. The rows that are not met
stand in `signoff/pending` with their reasons, as does the flow bench, which is
not built yet, so a full run ends SIGNOFF OPEN at best.

### CPU time

Each bench prints its CPU seconds, every child process and ngspice run
included, and `make test` prints the whole sign-off run's CPU against the
150-minute target. The figures below come from the CI run of commit ac01014
(clean clone, empty HOME, 8-core machine, nothing else running). A CPU second
is not a steady measure of work on this machine: the same benches have taken
1.6 to 2.0 times as long from one CI run to another.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 1194 s | 1372 s | 1133 s |
| cp | 127 s | 125 s | 125 s |
| ff | 378 s | 322 s | 370 s |
| model | 459 s | 435 s | 513 s |
| loop | 2325 s | 2063 s | 2693 s |
| noise | 244 s | 230 s | 269 s |
| duty | 265 s | 249 s | 265 s |
| logic (no corner) | 238 s | | |

The run took 42.8 minutes of wall time: 0.8 for setup and the unit tests,
36.0 for the benches' phase, which the loop bench at ff set (it ended last,
one minute after the ring bench at ss), and 6.0 for the faults' phase. The
benches used 15,391 s of CPU together, 257 CPU-minutes before the planted
faults, and the whole sign-off run 296 CPU-minutes, against the 150 minutes
that it must stay under (pending list, `cpu_budget`). The ring bench grew by
470 to 630 s a corner when the bank went from 64 to 128 bands, which it
measures at both window edges and at vmid, at 8.9 to 10.7 s a band against
10.1 to 11.6 s before (CI run of commit 0b0e66a). The wall time is within the 45 minutes that the design review set, but
the benches' phase is over its 32. Every bench but the loop bench runs at
niceness 10, so the loop's transistor branch keeps its core while the others
share the rest.
`make crossings`, `make wires`, `make ring-groups`, `make hold` and
`make loop-long` run outside CI.

## Blocks

| Block | What it does |
|---|---|
| `pfd` | Tristate phase detector of two flip-flops, with a delay in its reset against a dead zone |
| `cp` | Pump whose source runs continuously and whose sink copies it on a held gate, a quarter of the bias block's icp |
| `lpf` | R1, C1 and C2, the vmid buffer behind the hold gate, and the feed-forward high-pass C_HF and R_HF into ffx |
| `ldo` | Regulator with a degenerated input pair, following ffx onto vl, the ring's supply |
| `bias` | Threshold reference and sum of the ring's bias current, steered by vt, with the pump's copy |
| `vco` | Three-stage ring on a fixed PMOS source and a tuning PMOS from vl, a 7-bit band bank and a restorer to ck |
| `prescaler` | TSPC divide-by-4 with a retimed release |
| `counter` | Divide-by-M counter, M = 4 to 8 |
| `obuf` | Output buffer onto the clock tree, gated by oe, its restorer and taper split for duty under the offsets |
| `center` | Centring path that integrates vc − vmid into vt while the loop is locked, with the range flag |
| `rtl/` | Control logic from refclk: hold, band search, lock detector, centring enable and registers |

The logic's registers sit behind a byte interface on refclk (`reg_wr`,
`reg_addr[1:0]`, `reg_wdata[7:0]`, `reg_rdata[7:0]`):

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 start, 2 ff_en, 3 auto-relock, 4 band override |
| 1 | RATIO | 2:0 ratio code, N = 16 + 4 × code; codes 5 to 7 are refused and set bit 7 |
| 2 | BAND | 6:0 band for the override, 0 fastest; reads the band in use |
| 3 | STATUS | 0 locked, 1 lol (sticky), 2 cal_fail, 3 busy, 7:4 state |

The datasheet, `doc/datasheet.rst`, is the user guide: ports, registers,
modes, operating conditions, every row at every corner and the wire-load
table. The loop's design, each block's figures and every bench's method are in
`doc/design.rst`. The design review's findings and the tests that cover them
are in `doc/design_review.rst`, and every failure met on the way is in
`doc/failures.rst`. The crossings of the specification's ranges are in
`doc/crossings.rst`.


## Commands

| Command | What it does |
|---|---|
| `make sim` | Runs the transistor loop bench at tt and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/tomrel.toml` |
| `make bench BENCH=ring CORNER=ss` | Runs one bench at one corner |
| `make logic` | Runs the logic bench in Verilator and Icarus |
| `make behavioural` | Runs the development loop with every block behavioural |
| `make loop-long` | Runs the whole transistor settle at tt, outside CI |
| `make hold` | Runs the hold bench at ss and ff, outside CI |
| `make ring-groups` | Runs the ring's spread one device group at a time at tt, outside CI |
| `make bias-startup` | Runs the bias block's start-up from a supply ramp, outside CI |
| `make crossings JOBS=4` | Runs the cp, ff, ring and model benches at each crossing of the ranges and writes `doc/crossings.rst`, outside CI |
| `make wires BASE=build/signoff/tomrel` | Runs every bench at every corner with the wire loads doubled and writes `doc/wires.rst` against the run in BASE, outside CI |
| `make plots RUN=build/signoff/tomrel/spec NAME="..."` | Draws the datasheet's plots in `doc/plots/` from a sign-off run's folder |

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | One leaf block a file, and `tomrel_pll.sp`, the top level |
| `benches/` | Command benches (ring, cp, ff, model, loop, noise, duty, logic, hold, ring groups), the crossing and wire-load sweeps, the fitted ring and the behavioural development loop |
| `model/` | ngspice runner, mismatch draws, measurements, the loop model and its time-domain run, the noise budget and the plots |
| `rtl/` | Control logic, and real-number models of the analog blocks in `rtl/models/` |
| `tb/` | Self-checking logic bench and the Icarus reset test |
| `tests/` | Unit tests, their cases, and the planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet and its plots, design, design review, design failures, crossings and wire loads |
