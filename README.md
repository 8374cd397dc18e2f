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

`signoff` is a tool that this project needs and does not contain. Only a run
whose last line is SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, a run ends SIGNOFF OPEN. CI runs `.ci/run`, which checks
the tools, prints the pending list and calls `make test`.

## Results

The figures are on the schematic netlists of `blocks/`, with each bench's
fixed mismatch seed (20 mV threshold offset, 1 sigma, on every device).
Corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R +15%, C +10%) and ff
(0.735 V, -40 °C, R -15%, C -10%). Every row comes from "CI 8622354", the CI
run of that commit (`.ci/run` on a clean clone with an empty HOME). The model
rows come from the loop model fitted to block runs at the corner with the
loop's seed. The lock rows come from the loop bench's settling run, whose
ring and dividers are behavioural and fitted at the corner, and from ten
cycles of the whole transistor loop.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| Slowest band at vc = 0.39 V | ≤ 1.6 GHz | 1.069 | 0.782 | 1.432 | ring, CI 8622354 |
| Fastest band at vc = 0.26 V | ≥ 3.2 GHz | 4.155 | 3.381 | 5.033 | ring, CI 8622354 |
| Smallest band overlap | ≥ 5% | 8.94 | 12.53 | 7.01 | ring, CI 8622354 |
| Divider miscounts over 20 release phases, fastest band | 0 | 0 | 0 | 0 | ring, CI 8622354 |
| Largest band step at vmid | ≤ 4% (architecture) | 3.71 | 4.07 | 3.31 | ring, CI 8622354 |
| K_VCO/f at vmid, band nearest 3.2 GHz | 0.71 to 1.1 /V (architecture) | 1.01 | 1.27 | 0.74 | ring, CI 8622354 |
| Ring spread, twelve seeds, 1 sigma | ≤ 5% (project row) | 10.01 | 10.92 | 9.52 | ring, CI 8622354 |
| Ring drift at vt0, -40 to 105 °C, band 7 (information) |  | 1.24% | 0.71% | 2.39% | ring, CI 8622354 |
| Centring reach less drift, half a step and a count | ≥ 0 (architecture) | 4.74% | 4.46% | 3.43% | ring, CI 8622354 |
| Pump up/down mismatch, worst of the corner, cold and hot cases | ≤ 5% | 1.41 | 1.21 | 1.63 | cp, CI 8622354 |
| Pump current at the corner, vt at vt0 | 10 to 26 uA (project row) | 16.86 | 10.44 | 23.92 | cp, CI 8622354 |
| Cancellation at 100 MHz, band nearest 3.2 GHz | ≥ 10 dB tt, ≥ 6 dB | 17.53 | 23.44 | 13.69 | ff, CI 8622354 |
| f_LDO, ring oscillating, ff bench's seed | 700 MHz ± 30% (architecture) | 681.1 | 485.5 | 951.6 | ff, CI 8622354 |
| f_LDO, ring oscillating, loop's seed | 700 MHz ± 30% (architecture) | 631.9 | 447.0 | 876.6 | model, CI 8622354 |
| Regulator loop margin | ≥ 60° (architecture) | 88.5 | 87.8 | 88.6 | ff, CI 8622354 |
| Measured f_HF | 14.3 MHz (architecture) | 14.22 | 11.25 | 18.57 | ff, CI 8622354 |
| Phase margin, worst ratio | ≥ 55° | 60.3 (N 16) | 60.2 (N 16) | 60.2 (N 20) | model, CI 8622354 |
| Closed-loop bandwidth, worst ratio | 2.1 to 3.9 MHz | 3.46 (N 16) | 2.86 (N 32) | 3.59 (N 20) | model, CI 8622354 |
| Bandwidth along the ramps, lowest to highest | 2.1 to 3.9 MHz (architecture) | 2.75 to 3.49 | 2.86 to 3.60 | 2.67 to 3.59 | model, CI 8622354 |
| Search margin, worst ratio | ≥ 2% | 5.73 (N 32) | 6.37 (N 32) | 2.86 (N 24) | model, CI 8622354 |
| Lock time after band search, worst ratio | ≤ 3 us | 1.78 (N 16) | 2.67 (N 32) | 1.42 (N 24) | model, CI 8622354 |
| vc margin over the -40 to 105 °C ramps, centring on | ≥ 0 mV (project row) | 50.8 | 49.0 | 29.5 | model, CI 8622354 |
| Worst phase margin along the ramps | ≥ 55° (project row) | 59.9 | 58.9 | 59.4 | model, CI 8622354 |
| Centring loop unity-gain frequency | ≤ 10 kHz (project row) | 4.22 | 2.49 | 7.13 | model, CI 8622354 |
| Ring drift at vt0, -40 to 105 °C, band nearest 3.2 GHz (information) |  | 5.9% | 5.2% | 6.8% | model, CI 8622354 |
| Centring offset, 3 sigma over 20 seeds | ≤ 25 mV (architecture) | 22.4 | 22.8 | 22.3 | model, CI 8622354 |
| Bias noise above 1.9 MHz, relative | ≤ 1.2e-8 /sqrt(Hz) (architecture) | 1.50e-09 | 1.73e-09 | 1.45e-09 | model, CI 8622354 |
| Bias jitter through the loop, 10 kHz to 50 MHz (estimate) | ≤ 1 ps (architecture) | 0.77 | 0.76 | 0.81 | model, CI 8622354 |
| Cold start to lock at N = 32 (information) |  | 14.0 us | 15.3 us | 13.7 us | model, CI 8622354 |
| Lock: largest distance from settled, last 20 cycles | ≤ 5 ps | 0.06 | 0.66 | 0.26 | loop, CI 8622354 |
| Miscounted periods, wrong-sign cycles, ten transistor cycles | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, CI 8622354 |
| Locked transistor cycles, largest from settled (architecture) | ≤ 5 ps | 1.78 | 3.13 | 1.73 | loop, CI 8622354 |
| First reference spur, N = 32 | ≤ -35 dBc at ss | -79.0 | -76.2 | -90.4 | loop, CI 8622354 |
| Total power | ≤ 14 mW at tt | 2.75 | 2.25 | 3.35 | loop, CI 8622354 |
| Model against transistors after a 50 ps step | ≤ 20% | 1.31 | 0.69 | 0.71 | loop, CI 8622354 |
| Logic bench failures, listed-miss checks, cases, unknowns after reset | 0, -, ≥ 8, 0 | 0, 0, 29, 0 | | | logic, Verilator and Icarus, three parameter sets, CI 8622354 |

Four planted faults guard the design: `cp_hold_cap` (the pump's held-gate
capacitor written 2 fF) must fail `cp_window`, `cp_mirror_ratio` (the pump's
source written as a 16:1 mirror from icp) must fail `pump_current`,
`logic_lol_threshold` the logic bench, and `center_ct_digit` (C_T written
8 pF) the centring bandwidth row of the model bench. The rows that are not met
stand in `signoff/pending` with their reasons, as do the noise, duty and flow
benches, which are not built yet, so a full run ends SIGNOFF OPEN at best.

### CPU time

Each bench prints its CPU seconds, ngspice included. The figures below come
from the CI run of commit 8622354 (clean clone, empty HOME, 8-core machine,
benches side by side, 69 minutes of wall time). A CPU second was not a steady
measure of work on this machine: the same benches have taken 1.6 to 2.0 times
as long from one CI run to another.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 631 s | 720 s | 634 s |
| cp | 136 s | 132 s | 133 s |
| ff | 339 s | 287 s | 331 s |
| model | 698 s | 661 s | 839 s |
| loop | 2142 s | 2016 s | 2342 s |
| logic (no corner) | 242 s | | |

The benches took 12,282 s together, 205 CPU-minutes before the planted
faults (1,611 s), and the whole run 263 user-minutes, against 218 and 274
minutes in the CI run of 877e1e1 and the 150 minutes that the whole run must
stay under (pending list, `cpu_budget`). The growth since 21939e8 (9,390 s of
benches) comes from the bias block's, vco's and regulator's devices in every
run, the ring bench's twelve spread seeds and reach runs, the pump bench's
cold and hot cases, and the model bench's oscillating regulator run and
second vl step run. `make crossings` runs outside CI.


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
