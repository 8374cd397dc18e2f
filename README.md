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

RESULTS_TABLE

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
