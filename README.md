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
little of it. The notch lies at f_R = sqrt(f_HF · f_LDO) = 100 MHz.

## Results

Every figure below comes from the command benches of `signoff run
signoff/tomrel.toml` on the schematic netlists of `blocks/`, with the fixed
mismatch seed of each bench (20 mV threshold offset, 1 sigma, on every device),
in the CI run of commit d7f996e unless a row says otherwise. Corners are tt
(0.70 V, 25 °C), ss (0.665 V, 105 °C, R +15%, C +10%) and ff (0.735 V, -40 °C,
R -15%, C -10%).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Slowest band at vc = 0.39 V | ≤ 1.6 GHz | 0.997 | 0.983 | 1.079 | ring |
| Fastest band at vc = 0.26 V | ≥ 3.2 GHz | 3.710 | 3.803 | 3.767 | ring |
| Smallest band overlap | ≥ 5% | 12.1 | 10.1 | 13.3 | ring |
| Ratios miscounted in the fastest band | 0 | 0 | 0 | 0 | ring |
| Largest band step at vmid | ≤ 4% (architecture) | 3.39 | 3.58 | 3.04 | ring |
| K_VCO/f at vmid, band nearest 3.2 GHz | 0.8 to 1.0 /V (architecture) | 1.18 | 1.04 | 1.28 | ring |
| Pump up/down mismatch over the window | ≤ 5% | 0.49 | 1.34 | 0.45 | cp |
| Pump mismatch with the seed (information) | | 2.7 | 5.0 | 3.3 | cp |
| Cancellation at 100 MHz, band nearest 3.2 GHz | ≥ 10 dB tt, ≥ 6 dB | 12.3 | 8.8 | 14.2 | ff |
| Measured f_HF | 14.3 MHz (architecture) | 14.0 | 11.1 | 18.3 | ff |
| Spur at 3.2 GHz, N = 32 | ≤ -35 dBc at ss | -53.5 | -49.0 | -38.8 | loop |
| Power, clock-tree load included | ≤ 14 mW at tt | 2.53 | 2.18 | 2.96 | loop |
| Lock: phase error spread, last 20 cycles | ≤ 5 ps | 26.8 | 22.4 | 139 | loop |
| Preset frequency error | 0.03% (architecture) | -0.18 | -0.09 | -0.33 | loop |
| Open-loop K_VCO in the loop's band | | 2.55 GHz/V | 2.58 GHz/V | 2.19 GHz/V | loop |

The ring rows come from `signoff sim signoff/tomrel.toml ring` at each corner on
commit 2b4c4bf, whose divider runs start with ck held low. In the CI run of
d7f996e the ring bench stopped at ff, where a divider run's operating point did
not converge. The ff rows come from `signoff sim signoff/tomrel.toml ff` at
each corner on commit 5864f10, whose bench searches for the band
nearest 3.2 GHz at vmid (bands 17, 13 and 25, ring at 3.19, 3.23 and
3.18 GHz); the CI run of d7f996e had measured in a fixed band at 3.9 to
4.8 GHz and gave the same cancellation within 0.05 dB. K_VCO/f is above the architecture's 0.8 to 1.0 /V at tt and ff because
the ring seed moves the fixed source's current by about 20% (see the pending
list).

The lock rows are measured and not met. The rows of the loop model (phase
margin, bandwidth, lock time, search margin, agreement), random jitter, duty
cycle, the logic and its flow are not built yet. All of them stand in
`signoff/pending` with their reasons, so the design is not signed off, and a
full run ends SIGNOFF OPEN at best. The prescaler is a static master-slave
divider rather than the specification's TSPC divider, which is also listed
there.

## Transistor loop bench

The loop bench (`benches/loop.py`) runs the whole IP as transistors at
N = 32 with ff_en high, hold low and the loop's fixed mismatch seed. It first
finds the band nearest 3.2 GHz at vmid by a binary search of open-loop runs,
as the band search logic will. Two short open-loop runs of the same netlist
and seed, with vc forced to 0.30 and 0.35 V, then give the vc that makes
3.2 GHz and the time of the divider's first edge. The closed loop starts from
that vc on the filter, its R1-C1 node preset to the same voltage, and a
reference whose edges arrive 50 ps behind the feedback edges. The run stops
50 reference cycles after the step. The bench prints the spread of the phase
error over the last 20 cycles (`lock_error_ps`), the first reference spur at
clkout over the same cycles, the supply power of the IP with the clock-tree
load, the preset's frequency error and the run's CPU seconds.

The loop figures come from the CI run of commit d7f996e. At tt and ff the
bench stopped in its own power window after the simulation had ended (see
`doc/failures.rst`), so their figures were computed from that run's saved
waveforms with the corrected measurement code. At ff the divider's first edge
was predicted 0.6 ns off, so that run started with a 622 ps phase error
instead of 50 ps. The loop does not yet settle within 5 ps in the 500 ns
after the step at any corner run so far, and the lock rows stand in the
pending list with the reason.

| Corner | Whole loop bench, wall time | Closed-loop run | CPU |
|---|---|---|---|
| tt | 55 min | 40 min | not printed (the bench stopped before its last line) |
| ss | 47 min | 34 min | 2764 s |
| ff | 64 min | 46 min | not printed (as at tt) |

Each time is for one ngspice thread on a machine running the three corners
and the other benches side by side.

The transistor loop runs for more than 30 minutes at each corner, so the
specification's fallback for such corners (a settling run with behavioural
ring and dividers fitted at that corner, and ten reference cycles on
transistors) applies. It is not built yet and stands in the pending list.
The behavioural models of the ring and dividers are in `benches/behavioural/`.
Their parameters are still the architecture's nominal values, not yet fitted
to the ring bench.

## Development loop

`benches/behavioural/` holds a loop with every block behavioural and
`swap.py`, which closes it at tt with any of pfd, cp, lpf and ldo on
transistors. The loop was closed this way with the phase detector, then the
pump, then the filter on transistors, each settling to under 1 ps of spread
over the last 20 cycles of a 1.2 us run. With the regulator on transistors
too, trap integration stopped with a time step too small, and a gear run
settled only to a 12 ps spread in 1.2 us, because the behavioural ring was
preset for vl = 0.550 V while that regulator gave 0.547 V, a 0.27% frequency
error. The transistor loop bench presets from its own open-loop runs for this
reason, but the ring's drift after its start still leaves that preset 0.09 to
0.33% off.

## Commands

You need the machine's tools on PATH: ngspice, python3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command that judges every row of
the specification. Only a run whose last line is SIGNOFF PASS is signed off.
While items stand in `signoff/pending`, a run ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | Runs the transistor loop bench at tt and prints its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/tomrel.toml` |
| `make bench BENCH=ring CORNER=ss` | Runs one bench at one corner |
| `make behavioural` | Runs the development loop with every block behavioural |

CI runs `.ci/run`, which installs the pinned Python packages and calls
`make test`.

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | One leaf block a file, and `tomrel_pll.sp`, the top level |
| `benches/` | Command benches (ring, cp, ff, loop) and the behavioural development loop |
| `model/` | ngspice runner, mismatch draws and the measurement functions |
| `tests/` | Unit tests of the measurements and the mismatch draws |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failures |
