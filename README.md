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
  │                              │ ffx ─ R_HF ─ vl0├►│ldo├► 6-bit band bank,        │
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
with f_HF at 14.3 MHz, and R_HF = 13.6 kohm puts it there at tt (ff bench,
development run of commit 5944e73). With the cascoded fixed source the phase
margin at ss holds at that f_HF, where the earlier ring needed f_HF near
19 MHz (Design failures, "Phase margin short with the feed-forward path on").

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
(0.735 V, -40 °C, R -15%, C -10%). Every row comes from "CI 09ab37c", the CI
run of that commit (`.ci/run` on a clean clone with an empty HOME). The model
rows come from the loop model fitted to block runs at the corner with the
loop's seed. The lock rows come from the loop bench's settling run, whose
ring and dividers are behavioural and fitted at the corner, and from ten
cycles of the whole transistor loop.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Slowest band at vc = 0.39 V | ≤ 1.6 GHz | 1.069 | 0.782 | 1.432 | ring, CI 09ab37c |
| Fastest band at vc = 0.26 V | ≥ 3.2 GHz | 4.155 | 3.381 | 5.033 | ring, CI 09ab37c |
| Smallest band overlap | ≥ 5% | 8.94 | 12.53 | 7.01 | ring, CI 09ab37c |
| Divider miscounts over 20 release phases, fastest band | 0 | 0 | 0 | 0 | ring, CI 09ab37c |
| Largest band step at vmid | ≤ 4% (architecture) | 3.71 | 4.07 | 3.31 | ring, CI 09ab37c |
| K_VCO/f at vmid, band nearest 3.2 GHz | 0.71 to 1.1 /V (architecture) | 1.01 | 1.27 | 0.74 | ring, CI 09ab37c |
| Ring spread, twelve seeds, 1 sigma | ≤ 5% (project row) | 10.01 | 10.92 | 9.52 | ring, CI 09ab37c |
| Ring drift at vt0, -40 to 105 °C, band 7 (information) |  | 1.24% | 0.71% | 2.39% | ring, CI 09ab37c |
| Centring reach less drift, half a step and a count | ≥ 0 (architecture) | 4.74% | 4.46% | 3.43% | ring, CI 09ab37c |
| Pump up/down mismatch, worst of the corner, cold and hot cases | ≤ 5% | 1.41 | 1.21 | 1.63 | cp, CI 09ab37c |
| Pump current at the corner, vt at vt0 | 10 to 26 uA (project row) | 16.86 | 10.44 | 23.92 | cp, CI 09ab37c |
| Pump current over the cold and hot cases, up and down (information) |  | 10.2 to 22.8 | 9.0 to 19.8 | 12.0 to 26.8 | cp, CI 09ab37c |
| Cancellation at 100 MHz, band nearest 3.2 GHz | ≥ 10 dB tt, ≥ 6 dB | 17.53 | 23.44 | 13.69 | ff, CI 09ab37c |
| f_LDO, ring oscillating, ff bench's seed | 700 MHz ± 30% (architecture) | 681.1 | 485.5 | 951.6 | ff, CI 09ab37c |
| f_LDO, ring oscillating, loop's seed | 700 MHz ± 30% (architecture) | 631.9 | 447.0 | 876.6 | model, CI 09ab37c |
| Regulator loop margin | ≥ 60° (architecture) | 88.5 | 87.8 | 88.6 | ff, CI 09ab37c |
| Measured f_HF | 14.3 MHz (architecture) | 14.22 | 11.25 | 18.57 | ff, CI 09ab37c |
| Phase margin, worst ratio | ≥ 55° | 60.3 (N 16) | 60.2 (N 16) | 60.2 (N 20) | model, CI 09ab37c |
| Closed-loop bandwidth, worst ratio | 2.1 to 3.9 MHz | 3.46 (N 16) | 2.86 (N 32) | 3.59 (N 20) | model, CI 09ab37c |
| Bandwidth along the ramps, lowest to highest | 2.1 to 3.9 MHz (architecture) | 2.75 to 3.49 | 2.86 to 3.60 | 2.67 to 3.59 | model, CI 09ab37c |
| Search margin, worst ratio | ≥ 2% | 5.73 (N 32) | 6.37 (N 32) | 2.86 (N 24) | model, CI 09ab37c |
| Lock time after band search, worst ratio | ≤ 3 us | 1.78 (N 16) | 2.67 (N 32) | 1.42 (N 24) | model, CI 09ab37c |
| vc margin over the -40 to 105 °C ramps, centring on | ≥ 0 mV (project row) | 50.8 | 49.0 | 29.5 | model, CI 09ab37c |
| Worst phase margin along the ramps | ≥ 55° (project row) | 59.9 | 58.9 | 59.4 | model, CI 09ab37c |
| Centring loop unity-gain frequency | ≤ 10 kHz (project row) | 4.22 | 2.49 | 7.13 | model, CI 09ab37c |
| Ring drift at vt0, -40 to 105 °C, band nearest 3.2 GHz (information) |  | 5.9% | 5.2% | 6.8% | model, CI 09ab37c |
| Centring offset, 3 sigma over 20 seeds | ≤ 25 mV (architecture) | 22.4 | 22.8 | 22.3 | model, CI 09ab37c |
| Bias noise above 1.9 MHz, relative | ≤ 1.2e-8 /sqrt(Hz) (architecture) | 1.50e-09 | 1.73e-09 | 1.45e-09 | model, CI 09ab37c |
| Bias jitter through the loop, 10 kHz to 50 MHz (estimate) | ≤ 1 ps (architecture) | 0.77 | 0.76 | 0.81 | model, CI 09ab37c |
| Cold start to lock at N = 32 (information) |  | 14.0 us | 15.3 us | 13.7 us | model, CI 09ab37c |
| Lock: largest distance from settled, last 20 cycles | ≤ 5 ps | 0.06 | 0.66 | 0.26 | loop, CI 09ab37c |
| Miscounted periods, wrong-sign cycles, ten transistor cycles | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, CI 09ab37c |
| Charge-balance offset less the settled error | ≤ 2 ps (architecture) | 0.41 | 0.15 | 0.36 | loop, CI 09ab37c |
| Locked transistor cycles, largest from their start offset | ≤ 5 ps (architecture) | 1.93 | 3.23 | 1.75 | loop, CI 09ab37c |
| First reference spur, N = 32 | ≤ -35 dBc at ss | -80.5 | -77.1 | -99.4 | loop, CI 09ab37c |
| Total power | ≤ 14 mW at tt | 2.75 | 2.25 | 3.35 | loop, CI 09ab37c |
| Model against transistors after a 50 ps step | ≤ 20% | 0.20 | 1.05 | 1.26 | loop, CI 09ab37c |
| Logic bench failures, listed-miss checks, cases, unknowns after reset | 0, -, ≥ 8, 0 | 0, 0, 29, 0 | | | logic, Verilator and Icarus, three parameter sets, CI 09ab37c |

Four planted faults guard the design: `cp_hold_cap` (the pump's held-gate
capacitor written 2 fF) must fail `cp_window`, `cp_mirror_ratio` (the pump's
source written as a 16:1 mirror from icp) must fail `pump_current`,
`logic_lol_threshold` the logic bench, and `center_ct_digit` (C_T written
8 pF) the centring bandwidth row of the model bench. The rows that are not met
stand in `signoff/pending` with their reasons, as do the noise, duty and flow
benches, which are not built yet, so a full run ends SIGNOFF OPEN at best.

### CPU time

Each bench prints its CPU seconds, every child process and ngspice run
included, and `make test` prints the whole sign-off run's CPU against the
150-minute target. The figures below come from the CI run of commit 09ab37c
(clean clone, empty HOME, 8-core machine). A CPU second is not a steady
measure of work on this machine: the same benches have taken 1.6 to 2.0 times
as long from one CI run to another.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 794 s | 910 s | 812 s |
| cp | 172 s | 178 s | 178 s |
| ff | 438 s | 375 s | 390 s |
| model | 547 s | 532 s | 568 s |
| loop | 2358 s | 2223 s | 2458 s |
| logic (no corner) | 258 s | | |

The run took 40.6 minutes of wall time: 0.7 for the unit tests, 31.7 for the
benches' phase, which the loop bench at ff set (28.8 minutes, started 2.9
minutes in, once the cp bench freed a job slot), and 8.2 for the faults'
phase, in which the C_T fault's model runs took 4.2 and 3.9 minutes in two
waves. The loop bench took 25.3, 20.6 and 28.8 minutes at tt, ss and ff, and
the model bench 5.8, 5.0 and 4.1. The benches used 13,191 s of CPU together,
220 CPU-minutes before the planted faults, and the whole sign-off run 270
CPU-minutes, against the 150 minutes that it must stay under (pending list,
`cpu_budget`). Every bench but the loop bench runs at niceness 10, so the
loop's transistor branch keeps its core while the others share the rest.
`make crossings`, `make ring-groups`, `make hold` and `make loop-long` run
outside CI.

## Blocks

| Block | What it does |
|---|---|
| `pfd` | Tristate phase detector of two flip-flops, with a delay in its reset against a dead zone |
| `cp` | Pump whose source runs continuously and whose sink copies it on a held gate, a quarter of the bias block's icp |
| `lpf` | R1, C1 and C2, the vmid buffer behind the hold gate, and the feed-forward high-pass C_HF and R_HF into ffx |
| `ldo` | Regulator with a degenerated input pair, following ffx onto vl, the ring's supply |
| `bias` | Threshold reference and sum of the ring's bias current, steered by vt, with the pump's copy |
| `vco` | Three-stage ring on a fixed PMOS source and a tuning PMOS from vl, a 6-bit band bank and a restorer to ck |
| `prescaler` | TSPC divide-by-4 with a retimed release |
| `counter` | Divide-by-M counter, M = 4 to 8 |
| `obuf` | Output buffer onto the clock tree, gated by oe |
| `center` | Centring path that integrates vc − vmid into vt while the loop is locked, with the range flag |
| `rtl/` | Control logic from refclk: hold, band search, lock detector, centring enable and registers |

The loop's design, each block's figures and every bench's method are in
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

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | One leaf block a file, and `tomrel_pll.sp`, the top level |
| `benches/` | Command benches (ring, cp, ff, model, loop, logic, hold, ring groups), the fitted ring and the behavioural development loop |
| `model/` | ngspice runner, mismatch draws, measurements, the loop model and its time-domain run |
| `rtl/` | Control logic, and real-number models of the analog blocks in `rtl/models/` |
| `tb/` | Self-checking logic bench and the Icarus reset test |
| `tests/` | Unit tests, their cases, and the planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design, design review, design failures and crossings |
