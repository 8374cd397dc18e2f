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

## Design

The pump's source runs continuously and is steered either to vc or, between
pulses, into the sink, which is then diode-connected onto a held gate. The
sink therefore copies the source's own current, whatever the offsets of
either side, and up and down match within a few percent under the 20 mV
offsets. The pump mirrors the bias block's copy of the ring's bias current
4:1, so I_CP follows the ring's current and the bandwidth holds as K_VCO/f
moves. The regulator's pair takes its tail from a degenerated leg of a beta
multiplier, so its gm follows 1/R and f_LDO follows 1/RC as f_HF does. Each
side of the input pair has its own 1 kohm source resistor (gm Rs about 1.8
at tt), so f_LDO goes as about 1/((Rs + 1/gm) Cm) and the bias and pair
offsets reach it divided by about 2.8. The beta multiplier's PMOS mirror, the
tail and the loads also drop their voltage on source resistors. The
regulator's own offsets once spread f_LDO by about 42% over twelve seeds at
tt, and now by 3.4% (AC at the ring's static operating point, development
runs of commit 14b6463) and by 4.44% with the ring oscillating (development
runs of commit c1f86f8). The model bench takes f_LDO from tones
into ffx with the ring oscillating, as the ff bench does, and prints the
static figure beside it. Its figure on the loop's seed still lies 7 to 8%
under the ff bench's, because the pass stage's gain at f_LDO is only 2.5 to
6.5, so the input offset that lifts vl on the loop's seed also lowers f_LDO,
and the same gain, falling at 105 C, leaves ss and ff outside 700 MHz ±30%
(``regulator_match`` in the pending list). vl0 and vmid are dividers of
the supply, vl0 bypassed by 40 pF. The vmid buffer drives vc through the hold
gate during band search.

The ring's fixed source carries most of the ring current, from a bias diode
that hangs from vl through a source resistor and is bypassed to it. The bias
block `bias` sinks the diode's current from the port isum. Diode and fixed
source are split into 16 units a side, run in weak inversion at about 35 nA a
fin and drop about 0.10 V on their source resistors, which also lifts the
fixed source's output resistance as the cascode it replaces did. The fixed
source's gates take the diode's voltage through 80 kohm with 200 pF to vl, a
10 kHz pole at tt, which keeps the bias block's own noise off the ring above
the loop's crossover. A transmission gate shorts that resistor while hold is
high, and vt reaches the ring through this pole and the bias block's 50 kHz
filter, which cost the centring loop about 21, 28 and 35 degrees at its
unity-gain frequency at ss, tt and ff (the two poles against the model
bench's unity-gain frequencies, development runs of commit 0eeae41). The
time-domain model carries both lags. The ring's current follows the bias
block's sum, which falls by about 42% from -40 to 105 C and cancels most of the ring's 43% speed-up at a constant current.
The tuning transconductance does not follow the fixed current, so K_VCO/f
rises with temperature (1.0 /V at -40 C to 1.4 /V at 105 C with the earlier
bias, model bench, CI 21939e8).

The prescaler is the specification's TSPC divide-by-4. divrstb resets it, and
two static flops retime the release to ck, so the first fbclk edge comes
exactly N - 2 ring cycles after the retimed release. The counter is released
on ck4 and loads the ratio on its first edge.

The control logic in `rtl/` runs from refclk. After start it holds vc at vmid
for `SETTLE_CYCLES` reference cycles (2000, 20 us, against the 3.41 us that
the hold bench needs at ss), searches the 64 bands by successive
approximation with a 128-cycle count at vmid, compares the result with its
neighbour, releases hold with the divider restarted on the same edge, and
declares lock after four 64-cycle windows with a constant
reference-minus-feedback edge difference. Any change of that difference while
locked is a loss of lock, so a single cycle slip is caught. oe stays low until
lock.

While the loop is locked, and through the check that follows an ff_en write,
the logic raises track, and the centring path `center` integrates vc − vmid
into vt. track is registered and rises and falls with oe, so it falls on a
loss of lock, on a new search (start or auto-relock) and when enable is
cleared. A ratio written while locked takes effect only at the next start.
`center` raises range_flag when vt comes within 50 mV of either end of its
range. The logic synchronises the flag in two refclk flops and treats it as a
cycle slip: lol is set, and the part searches again under auto-relock or
stops in the lost state.

| Signal | Direction | Function |
|---|---|---|
| hold | out | holds vc at vmid and the phase detector in reset, presets vt to vt0 |
| en | out | enables the regulator |
| ff_en | out | feed-forward on |
| band[5:0] | out | ring band |
| ratio[2:0] | out | counter ratio code |
| divrstb | out | divider reset, active low |
| oe | out | clkout enable |
| track | out | lets `center` integrate |
| fbclk | in | feedback clock |
| range_flag | in | vt within 50 mV of either end of its range |

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 start, 2 ff_en (reset 1), 3 auto-relock, 4 band override |
| 1 | RATIO | 2:0 ratio code, N = 16 + 4 × code; codes 5 to 7 are refused and set bit 7 |
| 2 | BAND | override band on write, current band on read |
| 3 | STATUS | 0 locked, 1 lol (sticky, write 1 to clear; a cycle slip or the range flag), 2 cal_fail, 3 busy, 7:4 state |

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

The ten transistor cycles start from the preset run's last state, with the
ring's kickback on vc and ffx kept and ffx at the open ring's own value. An
earlier start solved isum at the operating point against vl's instantaneous
value and set vc at C1, and the ring then sped up by 0.014% over the first
35 ns at tt, which moved the cycles 8.83 ps from settled (CI run of commit
3769454; Design failures, "Transistor cycles drifting from their start").
They now stay within 1.78, 3.13 and 1.73 ps of settled at tt, ss and ff, so
the spur is given at every corner (CI 8622354).

The pump now mirrors the bias block's copy of the ring's bias current, so
I_CP falls where the ring's current falls and K_VCO/f rises. At ss the
bandwidth came from 4.45 to 2.88 MHz, the lock time from 3.11 to 2.73 us and
the ramp margin from -58.0 to +40.4 mV, and the search at ss ends in band 1
instead of the bank's end (model bench, development runs of commit 511f4e1).
Along the ramps the model takes the bandwidth at the vc and vt that the loop
holds, with I_CP following the bias copy and the ring's gains going as 1/I
away from vt0, and it stays inside 2.1 to 3.9 MHz (2.60 to 3.57 MHz at ff,
model bench, development run of commit 5166940). Taken at the band's lock
point at the corner instead, it had read 4.67 MHz at ff. With the
regulator's degenerated pair the ss lock from band 1 at N = 32 took 3.03 us
(model bench, development run of commit ff3413a), so C1 came down from 60 to
54 pF, as the plan allows. The loop model on that run's figures then gives
2.67 us there, with the phase margin at 60.2 to 60.5 degrees over the ratios
at ss.

The lock row at ff, 25.7 ps in CI 12f290d, is met after the pump's copy node
was given 50 fF. Its bare node swung while only one switch of a pulse was on,
which bent the pump's charge against the phase difference to a third of I_CP
around the ff balance point (Design failures, "Lock at ff with the
compensated ring").

R_HF is 13.6 kohm, so f_HF sits at the plan's 14.3 MHz at tt, and the phase
margin at ss is 56.5°.

Four planted faults guard the design: `cp_hold_cap` (the pump's held-gate
capacitor written 2 fF) must fail `cp_window` (12.9% at ss and 15.0% at tt,
development runs of commit 3fb8927), `cp_mirror_ratio` (the pump's source
written as a 16:1 mirror from icp) must fail `pump_current` (5.41, 4.74 and
6.39 uA at tt, ss and ff, same commit), `logic_lol_threshold` the logic bench,
and `center_ct_digit` (C_T written 8 pF) the centring bandwidth row.

The rows that are not met stand in `signoff/pending` with their reasons, as do
the noise, duty and flow benches, which are not built yet, so a full run ends
SIGNOFF OPEN at best.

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

### Charge pump

The pump takes its current from icp, which the bias block sinks. Its P
reference has four times the source's fins and a quarter of its resistance,
so I_CP is a quarter of icp, 16 uA at tt for the 64 uA that the bias block's
copy of the ring current gives there. An eighth of icp runs through an N diode
that sets the N cascode gate, and a copy of it through a P diode that sets the
P cascode gate and the keeper's tail. Each diode sits on a resistor that drops
what the pump's resistor on its side does, so the cascode gates follow I_CP
and the mirrors keep their drain voltage from 11 to 25 uA, the range over
which icp moves with temperature and centring. Until the bias block's copy is
built, its stand-in sinks eight ibias copies (80 uA at tt) from icp, so I_CP
follows ibias whatever vt is, about 20 uA at tt, 17 uA at ss and 24 uA at ff.

The cp bench runs the pump at the corner itself and at two more cases on the
corner's process and passives: 0.665 V and -40 °C with vt at its upper flag
(0.525 V), where icp is highest, and 0.665 V and 105 °C with vt at its lower
flag (0.195 V), where it is lowest. Each case sets its temperature and supply
after the corner's header, and the bench refuses a run whose log or supply
shows other conditions. `mismatch_pct` is the worst of the three cases under
the bench's seed, and `icp_ua` is the mean of the up and down currents at vmid
in the corner's own case, which the `pump_current` row judges. The bench also
prints each case's currents and mismatch. These figures come from development
runs of commit e92eaad with the stand-in bias.

| Corner | Case | Up at vmid | Down at vmid | Mismatch | CPU |
|---|---|---|---|---|---|
| tt | corner | 19.81 uA | 19.89 uA | 0.63% | 116 s |
| tt | 0.665 V, -40 °C | 19.47 uA | 19.51 uA | 0.31% | |
| tt | 0.665 V, 105 °C | 19.77 uA | 19.97 uA | 1.70% | |
| ss | corner | 16.95 uA | 17.08 uA | 1.61% | 106 s |
| ss | 0.665 V, -40 °C | 16.74 uA | 16.76 uA | 0.27% | |
| ss | 0.665 V, 105 °C | 16.95 uA | 17.08 uA | 1.61% | |
| ff | corner | 23.66 uA | 23.75 uA | 0.51% | 128 s |
| ff | 0.665 V, -40 °C | 23.12 uA | 23.17 uA | 0.36% | |
| ff | 0.665 V, 105 °C | 23.53 uA | 23.81 uA | 1.83% | |

At the crossings ss -40 °C and ff 105 °C at 0.665 V the worst case gave 1.61%
and 1.83%, and `icp_ua` 16.75 and 23.67 uA (cp bench with `--at`, same
commit).

To check the ends of the range before the bias block's copy exists, the pump
was run alone with an ideal sink on icp at 100 and 110 uA cold and at 44 and
40 uA hot, with the bench's seed and vc swept from 0.20 to 0.45 V
(development runs, same commit). The table gives each edge's current against
its value at vmid.

| Process | Case | icp | I_CP | Mismatch | Up at 0.39 V | Down at 0.26 V |
|---|---|---|---|---|---|---|
| tt | 0.665 V, -40 °C | 100 uA | 27.57 uA | 0.32% | -0.25% | -0.17% |
| tt | 0.665 V, -40 °C | 110 uA | 30.06 uA | 0.39% | -0.37% | -0.23% |
| tt | 0.665 V, 105 °C | 44 uA | 12.92 uA | 1.41% | -0.25% | -0.28% |
| tt | 0.665 V, 105 °C | 40 uA | 11.86 uA | 1.40% | -0.22% | -0.26% |
| ss | 0.665 V, -40 °C | 100 uA | 27.11 uA | 0.63% | -0.58% | -0.33% |
| ss | 0.665 V, -40 °C | 110 uA | 29.51 uA | 1.13% | -0.94% | -0.47% |
| ss | 0.665 V, 105 °C | 44 uA | 12.69 uA | 1.27% | -0.33% | -0.30% |
| ss | 0.665 V, 105 °C | 40 uA | 11.65 uA | 1.23% | -0.29% | -0.29% |
| ff | 0.665 V, -40 °C | 100 uA | 28.05 uA | 0.31% | -0.14% | -0.12% |
| ff | 0.665 V, -40 °C | 110 uA | 30.58 uA | 0.31% | -0.17% | -0.14% |
| ff | 0.665 V, 105 °C | 44 uA | 13.18 uA | 1.62% | -0.21% | -0.26% |
| ff | 0.665 V, 105 °C | 40 uA | 12.10 uA | 1.63% | -0.19% | -0.25% |

The tightest end is ss at -40 °C, where the source's current falls 1% below
its vmid value 16 mV past the upper edge and the sink's 36 mV past the lower
edge at icp = 100 uA.

The keeper's tail takes its gate from the P diode but has no resistor, which
leaves it some drain voltage cold. It carries about 43 uA at tt, but at
0.665 V and -40 °C with icp = 100 uA only about 22 uA, under I_CP, so the copy
node falls up to 120 mV below gn during an up pulse there, against 27 mV at tt
(operating points on nominal devices, and development runs of the same commit
with the bench seed). During an up pulse the
current into vc is the source's alone, so the window figures above are not
affected.

On nominal devices I_CP is 0.250 to 0.254 of icp over the corners and cases
(16.05 uA at 64 uA, tt). The bench's seed lifts it by 8 to 18%, because each
side's six mirror instances keep about 8 mV of offset against 70 to 130 mV of
degeneration and slope. Over eight further named seeds at tt with an ideal
64 uA sink, I_CP ran from 14.84 to 17.99 uA (1 sigma 6.3% about 16.84 uA) and
the mismatch stayed under 1.25% (development runs of commit e92eaad). Over the
window the source's current falls and the sink's rises with vc, by 0.06 to
0.8 uS and 0.26 to 0.66 uS on nominal devices.

### Crossings

`make crossings` runs the cp, ff, ring and model benches once at each
crossing of the specification's ranges, with each bench's own seeds, and
writes every row and figure to `doc/crossings.rst`. The table below gives the
runs of commit 32b7d8a, whose 22 finished runs took 9,213 s of CPU. The cp and ff benches
meet every row at every crossing. The model bench meets every row where it
runs, but at ss and -40 C and at ff with ss passives the centring block's DC
runs find no operating point, so it gives no figures there. Cold and at the
low supply K_VCO/f falls to about 0.5 /V, and adjacent bands overlap by less
than the 5% row. The ring's spread is over its row everywhere, as at the
corners.

| Crossing | Band overlap (≥ 5%) | K_VCO/f | Bands at vmid | Search margin (≥ 2%) | Bandwidth | Lock time | Cancellation | I_CP |
|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, -40 C | 0.88% (missed) | 0.50 /V | 0.859 to 3.165 GHz | no figure | no figure | no figure | 16.2 dB | 17.5 uA |
| ff, 0.735 V, 105 C | 14.2% | 1.33 /V | 1.499 to 4.801 GHz | 4.18% | 2.85 MHz | 1.25 us | 14.7 dB | 14.1 uA |
| ff, 0.665 V, 105 C | 13.6% | 1.32 /V | 1.436 to 4.605 GHz | 6.38% | 2.85 MHz | 1.25 us | 14.8 dB | 14.0 uA |
| ff, 0.665 V, -40 C | 1.92% (missed) | 0.54 /V | 1.406 to 4.471 GHz | 4.21% | 3.42 MHz | 1.35 us | 12.4 dB | 23.6 uA |
| ss devices, ff passives | 11.0% | 1.17 /V | 1.355 to 4.537 GHz | 5.33% | 2.91 MHz | 1.25 us | 15.9 dB | 15.3 uA |
| ff devices, ss passives | 7.59% | 0.82 /V | 0.937 to 3.277 GHz | no figure | no figure | no figure | 19.4 dB | 17.2 uA |

### Hold bench

`make hold` runs the hold bench outside CI: pfd, cp, lpf, ldo and vco under
the loop's instance names, 20 seeds, from vc = 0 and 0.6 V with en low and
vl0 at 0 V. Its figures, from commit 76ad7fc, are below.

| Corner | vmid | Buffer offset, worst / rms | vl from final at 3.08 us | Settling time, worst |
|---|---|---|---|---|
| ss | 0.3087 V | +15.9 / 8.5 mV | -3.41 mV | 3.41 us |
| ff | 0.3412 V | -14.1 / 8.0 mV | -0.14 mV | 2.10 us |

### Bias block

`bias` makes the ring's bias current and the pump's reference from one sum.
A PMOS reference in weak inversion (16 units, about 60 nA a fin) holds its Vsg
across Rth, and a follower passes the resistor's current straight into the
sum diode. That threshold share falls with temperature as the Vsg does and
goes through no mirror. Four sum-unit copies feed the reference, so an error
in that feed moves its Vsg only with the log of the current. A PMOS pair, 8
units a side, steers a tail between the sum and ground about vt0, which a
supply divider sets at the centring preset's share. The tail is a quarter of
the sum, copied through a PMOS diode, so vt both adds and removes current.
The sum diode's gate reaches the outputs through a 100 kohm, 32 pF low-pass
(50 kHz at tt), and 24 sum units copy it to isum while 8 triple units copy it
to icp, so I_CP follows the ring's bias over temperature, process and
centring. ibias only starts the reference. Every mirror unit drops about
90 mV on its own resistor.

| Port | Direction | Function |
|---|---|---|
| vt | in | Centring voltage, gates only |
| ibias | in | The IP's 10 uA bias node, start-up only |
| isum | out | Sinks the ring's bias current from the vco's bias diode |
| icp | out | Sinks the pump's reference current, 64 uA at tt |
| vdd, vss | supply | |

At tt, 25 C, vt at vt0 and nominal devices the threshold share is 56.2 uA and
the pair adds 7.4 uA, so the sum and isum are 63.6 uA and icp is 64.4 uA
(operating point, development run of commit a3002e4). The sum falls to 0.58 of
its -40 C value at 105 C at every corner. With vt at vt0, icp is 39.8 uA at ss
and 91.1 uA at ff, and 67.4 uA at ss -40 C and 53.0 uA at ff 105 C, so the
pump's 4:1 mirror gives I_CP from 10.0 to 22.8 uA. The block has 109 devices, against
74 before. With the vco's 82 (50 before) the transistor loop holds 771 devices
instead of 704, so its transistor runs cost about 10% more CPU.

The ring bench prints `spread_pct`, one sigma of the ring's frequency over the
twelve named seeds spread00 to spread11 with every device of the regulator,
the bias block and the vco drawn, in band 7 at vmid with vt at vt0. It also
runs the bench's own seed at -40 and 105 C (`option temp`, which the bench
checks took effect) with vt at vt0 and at both flags (0.293 and 0.721 of the
supply), and prints the reach up and down at each temperature, the drift
between the two temperatures at vt0 and the reach margin. The margin is the
smallest reach less the drift's size, half a band step (2%) and one count
(0.78%). The figures below come from the ring bench runs of CI 8622354.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ring spread, twelve seeds (row: at most 5%) | 10.01% | 10.92% | 9.52% |
| Drift at vt0, -40 to 105 C, band 7 | 1.24% | 0.71% | 2.39% |
| Reach up / down at -40 C | 11.96 / 9.46% | 7.96 / 8.46% | 14.19 / 9.69% |
| Reach up / down at 105 C | 13.54 / 8.76% | 13.82 / 8.89% | 13.22 / 8.60% |
| Reach margin | 4.74% | 4.46% | 3.43% |
| Slowest band at vc = 0.39 V, fastest at 0.26 V | 1.069, 4.155 GHz | 0.782, 3.381 GHz | 1.432, 5.033 GHz |
| K_VCO/f at vmid, band nearest 3.2 GHz | 1.01 /V | 1.27 /V | 0.74 /V |
| Ring bench CPU | 689 s | 777 s | 688 s |

The spread misses its row at every corner (Design failures, "Ring spread
under the offsets"). Every divider release counts right at every corner,
since the last case runs 3.5 periods past its count. At ss the largest band
step at vmid is 4.07% against the architecture's 4%. At tt the bias block alone spreads the ring by 7.1%, the
vco's bias diode and fixed source by 5.3%, the regulator by 2.0%, the tuning
PMOS by 1.5% and the ring stages by 1.4% (twelve seeds on one group at a time,
development runs of commit a3002e4). The two mirrors that set the ring's
current, the sum diode to isum and the vco's diode to its fixed source, share
about 0.23 V of source drop at -40 C, where isum sits 0.185 V above ground, so
each unit's 20 mV offset is worth about 7% of its current.

A `.noise` run of the bias block and the ring (`model/bias.py`) gives the
noise voltage at the fixed source's gates, referred to the bias current by the
gate's low-frequency gain (126 mV per unit of current at tt, set by the vco
diode's degeneration). The fixed source's own noise is the ring's and is left
out. The run uses nominal devices, and the kit has no noise parameters, so
these figures use BSIM-CMG's default flicker and thermal noise. The bias block's 50 kHz gate filter cannot reach
its output units' own noise, so the fixed source's gates sit behind a second
filter in the ring, 80 kohm and 200 pF to vl (10 kHz at tt). Above about
300 kHz the filter resistor's own noise sets the figure. A transmission gate
shorts that resistor, and an NMOS switch the bias block's filter, while hold
is high, so the ring's current settles before the band search counts. The
jitter line takes the loop model's error transfer and the ring's d ln f / d
ln I (model bench at tt and ss, development runs of commit 1db115b; at ff,
development run of commit 68fcc03).

| Relative noise of the ring's bias current | tt | ss | ff |
|---|---|---|---|
| 10 kHz | 3.4e-7 /sqrt(Hz) | 4.2e-7 | 2.9e-7 |
| 100 kHz | 3.3e-8 | 3.6e-8 | 3.4e-8 |
| Highest above 1.9 MHz (budget 1.2e-8) | 1.50e-9 | 1.73e-9 | 1.45e-9 |
| Jitter through the loop, 10 kHz to 50 MHz (budget 1 ps at ss) | 0.81 ps | 0.81 ps | 0.94 ps |

`make bias-startup` ramps the supply and ibias from zero to their levels in
1 us at tt, ss, ff, ss at -40 C and ff at 105 C, with vt at the preset's share
of the supply and hold following the supply, as the sequencer asserts it from
reset. It times each output to within 1% of its final current. Every case
starts within the 20 us of the plan (development run of commit e7144aa, 12 s
of CPU).

| Case | isum | icp | Time to 1% |
|---|---|---|---|
| tt | 63.3 uA | 64.4 uA | 1.27 us |
| ss | 38.8 uA | 39.7 uA | 1.55 us |
| ff | 90.0 uA | 91.2 uA | 1.13 us |
| ss, -40 C | 66.4 uA | 67.4 uA | 1.69 us |
| ff, 105 C | 51.9 uA | 53.1 uA | 1.09 us |

### Centring path

`center` holds vc at vmid after lock. A PMOS pair, split into 40 instances a
side, compares vc with the filter's vmid divider, and a symmetrical load with
1:4 output mirrors charges C_T (80 pF times cspread) at the output vt. vt
falls while vc is above vmid, and a higher vt makes the ring faster. Each
mirror device is split into 12 instances, or 18 in the PMOS mirror. The
mirrors drop 60 mV (vmid side), 150 mV (inner) and 40 mV (PMOS) on source
resistors at balance, which cuts their share of the offset. The pair's
devices are 1 um long, which lifts the tail node and leaves the vc side its
drain voltage above the inner mirror's drop at ss. The block draws about
1.7 uA from two long copies of ibias.

| Port | Direction | Function |
|---|---|---|
| vc, vmid | in | Control voltage and the filter's vmid divider, gates only |
| hold | in | High: vt is switched to its preset vt0 (0.464 of the supply) |
| track | in | High: vt integrates; hold has priority |
| ibias | in | The IP's 10 uA bias node |
| vt | out | Ring bias input, held on C_T while neither is high |
| flag | out | High while vt is under 0.30 or over 0.755 of the supply |

While neither hold nor track is high, the output sink is off and the source
lifts the transconductor's output to vdd, so the track switch's gate lies at
least vt below both its terminals. The preset divider draws current only
while hold is high, and its output otherwise rests at vdd.

The model bench measures the block alone under the loop's instance path
(`xpll.xcenter`) at each corner. It reads gm_T and the offset from a sweep of
vc with vt forced at vt0, the range ends where the output current with 0.1 V
of input overdrive falls to 80% of its value at vt0, and the flag edges from a
sweep of vt. It also gives the offset over 20 named seeds as its mean's size
plus three deviations. Since vt is forced, each sweep reads the net current
into vt, so the figure at ss includes the leakage onto C_T at 105 °C. The
offset sweeps start at vmid and carry a 1 Tohm shunt on every node, without
which some seeds found no operating point at ff (Design failures, "Centring
offset over its budget"). The model bench runs of commit 47a3823 gave these
figures with the loop's seed.

| Corner | vt0 | Range ends | Flag edges | gm_T | 3-sigma offset over 20 seeds | Loop seed offset |
|---|---|---|---|---|---|---|
| tt | 0.318 V | 0.130 to 0.592 V | 0.205, 0.505 V | 781 nS | 22.4 mV | 3.1 mV |
| ss | 0.303 V | 0.134 to 0.557 V | 0.195, 0.475 V | 517 nS | 22.8 mV | 2.9 mV |
| ff | 0.334 V | 0.135 to 0.588 V | 0.215, 0.525 V | 1210 nS | 22.3 mV | 4.2 mV |

The same runs give the preset's settling and the drift of vt while it is
held. The settling time is integrated from the preset's current against vt,
from the farther end of a sweep over 0.2 to 0.8 of the supply to within
1 mV of vt0. The drift is the net current into vt at vt0 with hold and track
low, over C_T. The settling is well inside the sequencer's 20 us wait.

| Corner | Preset settling | Hold drift |
|---|---|---|
| tt | 10.1 us | -0.22 mV/ms |
| ss | 12.7 us | -0.12 mV/ms |
| ff | 7.5 us | -0.39 mV/ms |

## Transistor loop bench

The whole transistor loop would need about 1 us after a 50 ps step to come
within 5 ps, which costs hours a corner, so `benches/loop.py loop` uses the
specification's two-run fallback at every corner. All of its runs use the
loop's own mismatch seed, and every device keeps the instance path it has in
`blocks/tomrel_pll.sp`, so each one carries the same offset in every run.

1. vmid is read from the filter's own buffer with hold high. The band nearest
   3.2 GHz at that vmid is found by a binary search of short open-loop runs of
   the regulator, ring and output buffer, then compared with its neighbour.
2. Four open-loop runs in that band fit the ring's frequency against vc and vl
   (a square term in vc) and its supply current against both, averaged by
   time over whole ring periods. vc is forced on the filter's C1 node, so vc
   keeps its R1, C2 and C_HF and carries the ring's own ripple. The first run
   measures after 60 ns, once the bank nodes have settled, and the others
   start from its final state. These runs take the same 5 ps step and
   tolerances as the transistor cycles, because trap's ring frequency depends
   on the step by a few hundredths of a percent.
3. A short run of the regulator with the fitted ring as its load gives the
   fitted ring its vl reference, so that it makes 3.2 GHz where the
   transistor ring does. The settling run has the phase detector, pump,
   filter and regulator on transistors, and the ring and dividers in
   `benches/behavioural/ring_divider_fit.sp` with the fitted values. It starts
   at the fitted 3.2 GHz point with the reference 50 ps behind the feedback
   edge and runs four R1·C1 at the corner. It prints `lock_error_ps`, the
   largest distance of the last 20 phase errors from the settled value, which
   a fit of the tail gives.
4. An open-loop run of the transistor ring at the settled vc gives the
   preset's frequency error, and vc is trimmed by it. The whole deck starts
   from that run's last state, with C1, vc and ffx from the settling run.
   The ring's gate charge holds vc and ffx up to 2 mV off their averages at
   any instant, so vc and ffx keep the open run's offsets at that instant,
   as does vc in every open-loop run that starts from an earlier one. A run
   of the whole transistor loop from that state with no reference edge predicts
   the first feedback edge and times the ring over whole prescaler periods.
   The dividers and the filter load the ring a little differently from the
   open-loop runs, so vc is trimmed again by that run's frequency error and
   the predicted edge is moved by the same fraction.
5. Ten reference cycles of the whole transistor loop start from the settled
   state. The first five are in lock and give the spur (with a cubic trend
   removed) and, with the rest, the power. At the sixth the reference steps
   50 ps early. Every feedback period must hold 32 ring cycles
   (`count_errors`), the pump charge in each cycle after the step must have
   the sign that reduces the error (`sign_errors`), and the model's response
   to the same step is compared cycle by cycle (`agree_pct`). The measured
   response is the phase error after the step less the line that the five
   locked cycles were on, carried forward, so a residual drift of the preset
   is not read as part of the response. The spur is not given where the five
   cycles in lock move more than 5 ps from the settled error.

A run that stops on its time step is repeated once with gear integration,
and once the whole deck has needed gear, its later runs start with gear. The
reference's inverter nodes carry 2 fF and 1 fF of wire, and the transistor
runs take trap with xmu = 0.45, without which trap stopped on those nodes at
ff (Design failures, "Transistor cycles stopped at ff").
`make loop-long` runs the same stages at tt and then 60 reference cycles of
the whole transistor loop after a 50 ps step.

### Long transistor settle

`make loop-long` was run once, on commit 4477bc9 at tt, and used 6506 s of
CPU. After the 50 ps step (48.3 ps from the fitted run's settled error) the
phase error of the whole transistor loop rose to 62.5 ps from settled seven
cycles after the step, then fell by about 1 ps a cycle, to 14.1 ps 60 cycles
after it (600 ns). It did not come within 5 ps in that time, and its tail had not
settled, so the lock figure fitted to it reads 78 ps. The run was not
lengthened, because a microsecond more would take about three hours of CPU.

## Development loop

`benches/behavioural/` holds a loop with every block behavioural and
`swap.py`, which closes it at tt with any of pfd, cp, lpf and ldo on
transistors. The loop was closed this way with the phase detector, then the
pump, then the filter on transistors, each settling to under 1 ps of spread
over the last 20 cycles of a 1.2 us run. With the regulator on transistors
too, trap integration stopped with a time step too small, and a gear run
settled only to a 12 ps spread in 1.2 us, because the behavioural ring was
preset for vl = 0.550 V while that regulator gave 0.547 V, a 0.27% frequency
error. The loop bench fits its ring from its own open-loop runs for this
reason.

## Logic bench

`make logic` runs every case of `tb/tomrel_tb.sv` in Verilator and in Icarus
on three parameter sets of the real-number models, tt, ss and ff, then the
reset test in Icarus. It prints failures, cases, parameter_sets,
reset_unknowns and cpu_s, and each case's checks and CPU seconds as it goes.

Each set (`rtl/models/params_tt.json`, `params_ss.json`, `params_ff.json`) is
the `model_params.json` of a recorded model-bench run, and its `source` field
names that run. To make a set from a run and render the three sets into
`rtl/models/tomrel_params.svh`, run:

```
python3 rtl/models/write_params.py from-run RUN/model_params.json rtl/models/params_tt.json --run "COMMAND on commit HASH"
python3 rtl/models/write_params.py include
```

A testbench run picks its set with `+params=tt`, `ss` or `ff`. The writer and
the bench refuse a set with a missing or garbled figure, a centring path whose
flags do not lie between the ends of vt's range and vt0, and an include that
does not match the sets.

The committed sets come from model-bench runs on commit 47a3823 at tt, ss and
ff, with the centring block measured, as each `source` says. On them the
logic bench gave 0 failures over 29 cases in both simulators on all three sets
and no unknowns after reset (development run of 235ef41, 283 s of CPU).

The ring model scales every band by the reference band's measured frequency at
the die temperature (`ring_temp_hz`, linear between −40, 25 and 105 °C) over
its frequency at the corner's own temperature, and by 1 + K_vt/f · (vt − vt0),
with K_vt/f taken in the reference band.

| Case | What it does | Passes when |
|---|---|---|
| ramp_cold_hot, ramp_hot_cold | locks at N = 28 with the die at −40 °C (105 °C), then ramps it to 105 °C (−40 °C) | lock held without lol, range flag never raised, vt moved against the drift |
| range_low, range_high | locks at N = 24, then forces vt 10 mV past the low (high) flag and trims the ring by the opposite share, so the loop stays locked | lol within 50 ns and no slip before it, track low and vt back at vt0; range_low searches again under auto-relock and locks in a slower band, range_high stops in the lost state |
| end_out_1pct, end_out_slow | trims the ring so that band 0 falls 1% short of 3.2 GHz (band 63 runs 1% over 1.6 GHz) where the pump's 5 mV of headroom past the window edge ends | cal_fail after one lock attempt on the end band, oe never high |
| drift_1pct, drift_3pct | locks at N = 32 and waits out the early-loss window, drifts the ring to 0.5% inside the window edge, then steps it 1% (3%) beyond what the pump reaches with vt where it stands | still locked at the edge, then lol within 2 us and the lost state |

The ramps take 2 ns steps in the filter model and 1 ns in the regulator
instead of 0.5 ns. The regulator's vl holds between its steps, and at 2 ns
that staircase delayed the feed-forward path enough to leave the ff loop
ringing by up to 80 ps after lock at N = 28 in both simulators. The phase
check 4 us after lock caught the ringing at -50.0 ps (cold) and -31.8 ps (hot)
in Icarus and at -21.6 and -13.4 ps in Verilator, so the cold ramp failed in
Icarus alone. With the regulator at 1 ns every ramp's lock ends within 9 ps of
the reference in both simulators, and the lock at N = 28 on the ff set gives
the same -2.1 ps in Icarus as with 0.5 ns steps. The finer regulator step
costs about 30 s more CPU over the twelve ramps.

Verilator ramps in 1 ms, as the architecture's model ramps do. Icarus ramps in
0.5 ms, because 1 ms costs it about 75 s of CPU a case, and the faster ramp
leaves vc further from vmid, so it is the harder test.

The pump keeps some current for 5 mV past either window edge, worth 0.45 to
0.75% of the ring at the end bands, so the end-out and drift cases take their
shares from where that headroom ends. The pump can hold a ring that misses the
window edge by less than the headroom, and one that misses by a little more
slips only every few hundred cycles, so four clean windows can declare lock on
it with vc outside the window. That case stands in `signoff/pending`. The
drift cases also count vt's share at the moment of the step, since the
centring path has by then moved the ring, and they wait until the lock is
older than the early-loss window, because at ss N = 32 once needed band 0 and an
early loss there ends in cal_fail rather than the lost state.

The committed sets come from the model-bench runs of commit 0eeae41. On them
every case passes on all three sets in both simulators (logic bench,
development run of those sets, 249 s of CPU). end_in_3pct on the ff set, a
listed miss on the sets of commit 511f4e1 at -53.7 ps in Icarus and -50.7 ps
in Verilator, now ends at -47.8 and -45.1 ps against 50 ps, close to its
limit.

## Commands

You need the machine's tools on PATH: ngspice, Icarus Verilog (iverilog, vvp),
Verilator, python3 with the packages of `requirements.txt`, and `signoff`, the sign-off command that judges every row of
the specification. Only a run whose last line is SIGNOFF PASS is signed off.
While items stand in `signoff/pending`, a run ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | Runs the transistor loop bench at tt and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/tomrel.toml` |
| `make bench BENCH=ring CORNER=ss` | Runs one bench at one corner |
| `make behavioural` | Runs the development loop with every block behavioural |
| `make loop-long` | Runs the whole transistor settle at tt, outside CI |
| `make hold` | Runs the hold bench at ss and ff, outside CI |
| `make crossings JOBS=4` | Runs the cp, ff, ring and model benches at each crossing of the ranges and writes `doc/crossings.rst`, outside CI |
| `make logic` | Runs the logic bench in Verilator and Icarus |

CI runs `.ci/run`, which installs the pinned Python packages and calls
`make test`.

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | One leaf block a file, and `tomrel_pll.sp`, the top level |
| `benches/` | Command benches (ring, cp, ff, model, loop, logic, hold), the fitted ring and the behavioural development loop |
| `model/` | ngspice runner, mismatch draws, measurements, the loop model and its time-domain run |
| `rtl/` | Control logic, and real-number models of the analog blocks in `rtl/models/` |
| `tb/` | Self-checking logic bench and the Icarus reset test |
| `tests/` | Unit tests, their cases, and the planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failures |
