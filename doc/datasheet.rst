Tomrel datasheet
================

Tomrel is a 1.6 to 3.2 GHz clock synthesizer for the DRAM PHY of a memory
controller. It multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32 and
clocks the command, CK and DQS strobe paths through the PHY's clock tree. It is
a supply-regulated ring PLL with zero-power feed-forward spur cancellation,
built from hand-written SPICE on the ASAP7 low-threshold FinFETs (nmos_lvt,
pmos_lvt), with its control logic in SystemVerilog. It runs from one 0.7 V
±5% rail over -40 to 105 °C.

Tomrel is a pre-layout design on predictive models. Nothing is drawn, so every
figure below comes from the schematic netlists of ``blocks/`` with estimated
wire loads, or from the loop model fitted to them, and the section "Wire loads
doubled" shows how each margin moves when every wire load doubles.

Block diagram
-------------

::

   refclk ─►┌─────┐ up,dn ┌────┐ vc ┌─────────────────┐ vc   ┌──────────────────────────┐ ring ┌──────┐ clkout
            │ pfd ├──────►│ cp ├───►│ lpf             ├─────►│ vco                      ├─────►│ obuf ├──► PHY clock tree
   fbclk ─► └──┬──┘       └────┘    │ R1 C1 C2, vmid  │      │ fixed and tuning PMOS    │      └──┬───┘
     ▲     hold┘            ▲ icp   │ buffer, C_HF ─  │ ┌───┐│ from vl, 3-stage ring,   │       oe┘
     │                   ┌──┴───┐   │ ffx ─ R_HF ─ vl0├►│ldo├► 7-bit band bank,        │
     │                   │ bias ├──►└────────┬────────┘ └───┘│ restorer ─► ck           │
     │                   └──▲───┘ isum       │ vc, vmid  vl  └────────────┬─────────────┘
     │                      │ vt        ┌────▼───┐                        │ ck
     │                      └───────────┤ center │ range_flag             │
     │                                  └────────┘                        │
     │  ┌──────────────┐   ┌───────────────┐                              │
     └──┤ counter ÷M   │◄──┤ prescaler ÷4  │◄─────────────────────────────┘
        └──────────────┘   └───────────────┘

The charge pump drives the control voltage vc on a second-order filter. The
ring runs from the regulator's output vl through two PMOS sources: a fixed
source, whose current the bias block sets and whose gate is filtered at
10 kHz and bypassed to vl, and a degenerated tuning PMOS with its gate on vc.
The ring therefore speeds up as vc falls, and its gain K_VCO/f lies between
0.75 and 1.29 /V over the corners (ring bench, CI run of commit ac01014). C_HF couples the filter's ripple into
ffx, which the regulator follows, so vl carries the ripple of vc and the
tuning PMOS sees little of it. That is the feed-forward path, and it cancels
the reference spur without drawing current. The centring path ``center`` integrates vc − vmid into vt while the
loop is locked, and vt steers part of the ring's bias current, so vc stays
near the middle of its window while the die heats or cools.

Ports
-----

The analog top level is ``tomrel_pll`` in ``blocks/tomrel_pll.sp``, and the
control logic is ``tomrel_logic`` in ``rtl/``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5% core rail and ground
   * - refclk
     - in
     - 100 MHz reference, rail to rail
   * - ibias
     - in
     - 10 uA into the pin, a bandgap voltage over an on-chip resistor, so it moves as 1/R
   * - band0 to band6
     - in
     - ring band, from the logic, 0 fastest
   * - ratio0 to ratio2
     - in
     - counter ratio code M − 4, so N = 4 (code + 4)
   * - ff_en
     - in
     - feed-forward path on (high) or off
   * - hold
     - in
     - holds vc at vmid, the phase detector in reset and vt at its preset
   * - track
     - in
     - lets the centring path integrate
   * - en
     - in
     - enables the regulator
   * - oe
     - in
     - enables clkout; clkout is held low while oe is low
   * - divrstb
     - in
     - divider reset, active low, released on a refclk edge by the logic
   * - clkout
     - out
     - 1.6 to 3.2 GHz clock into the PHY's clock-tree root
   * - fbclk
     - out
     - divided clock, to the logic's counter and the phase detector
   * - range_flag
     - out
     - vt within 50 mV of either end of its range

The band port is seven bits wide, band[6:0], where the specification lists
band[5:0]. A 64-code bank whose largest step stays at 4% spans at most
3.5:1, which does not hold 3.2 GHz and 1.6 GHz at vmid over the process,
supply, passive and temperature spread (Design, "Band bank").

The logic's register interface is a byte interface sampled on the rising
refclk edge: ``reg_wr``, ``reg_addr[1:0]``, ``reg_wdata[7:0]`` and
``reg_rdata[7:0]``, with ``rst_n`` as its asynchronous reset.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 start (reads 0), 2 ff_en, 3 auto-relock, 4 band override
     - ff_en 1, others 0
   * - 1
     - RATIO
     - 2:0 ratio code, N = 16 + 4 × code; codes 5 to 7 are refused and set bit 7
     - code 4 (N = 32)
   * - 2
     - BAND
     - 6:0 band written for the override; reads the band in use
     - 0
   * - 3
     - STATUS
     - 0 locked, 1 lol (sticky, write 1 to clear), 2 cal_fail, 3 busy, 7:4 state
     - 0

Operating modes
---------------

Start-up and lock
   Write CTRL with enable and start. The logic holds vc at vmid and the phase
   detector in reset for 2000 reference cycles while vl, vmid and the bias
   filters settle, then searches the 128 bands by successive approximation in seven steps with
   a 128-cycle count of fbclk at vmid and compares the result with its
   neighbour. It then releases hold with the divider restarted on the same
   refclk edge and declares lock after four 64-cycle windows whose counts
   match. STATUS.locked rises and oe opens clkout. The loop model gives the
   lock within 3 us of the search's end at every corner and ratio.

Ratios
   Write RATIO before start. A ratio written while locked takes effect at the
   next start. Codes 5 to 7 would divide by more than 32 and are refused.

Feed-forward on and off
   CTRL.ff_en switches the regulator's input between ffx and vl0, while R_HF
   stays on vl0, so ffx keeps its DC and the filter its impedance in both
   modes. A write while locked goes through the sequencer, which keeps the
   lock status and checks it afterwards. With the path off, the reference
   spur rises by about the cancellation figure below while vc sits near
   vmid. Away from vmid the cancellation is smaller, and with ss devices at
   -40 °C and the low supply it falls under the 6 dB of the row when vc sits
   half a band step above vmid, as it can after a lock until the centring
   path brings vc back.

Hold
   While hold is high the phase detector stays in reset, vc is held at vmid
   by the filter's buffer and vt at its preset vt0. The logic raises hold
   during start-up and band search only.

Band override
   With CTRL.band_override set, start skips the search and locks in the band
   written to BAND, for example one found by an earlier search. The target
   must lie inside that band's window.

Centring
   While locked the logic raises track and ``center`` integrates vc − vmid
   into vt with a unity-gain frequency under 10 kHz. When vt comes within
   50 mV of either end of its range, range_flag rises, the logic sets lol and
   either searches again (CTRL.auto_relock) or stops in the lost state.
   A loss of lock is any change of the reference-minus-feedback edge count
   while locked, so a single cycle slip is caught.

Calibration failure
   When the search ends on an end band whose count is still more than one
   off, the loop is released once. If it does not lock, or loses lock within
   1024 reference cycles, STATUS.cal_fail is set and clkout stays off. A loop
   that does not lock within 1024 cycles on any band also sets cal_fail.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply vdd
     - 0.665 to 0.735 V
   * - Junction temperature
     - -40 to 105 °C
   * - Reference
     - 100 MHz, rail to rail; the benches drive it with 20 ps edges behind 100 ohm and an inverter pair
   * - Bias current into ibias
     - 10 uA at tt, as 1/R over the resistor spread
   * - Output load
     - the PHY clock-tree root, a pi of 0.3 pF, 25 ohm and 0.7 pF
   * - Output frequency
     - 1.6, 2.0, 2.4, 2.8 or 3.2 GHz
   * - Resistors and capacitors
     - ±15% and ±10% over the corners
   * - Wire load
     - 0.15 fF on every local net (estimated)
   * - Mismatch
     - 20 mV threshold offset, 1 sigma, on every device, from fixed named seeds

The corners are tt (0.70 V, 25 °C, nominal passives), ss (0.665 V, 105 °C,
R +15%, C +10%) and ff (0.735 V, -40 °C, R -15%, C -10%).

Performance
-----------

Every figure below is from the CI run of commit ac01014 on the schematic
netlists, with each bench's fixed mismatch seed (20 mV threshold offset,
1 sigma, on every device). Model figures come from the loop model fitted to
block simulations at the same corner with the loop's seed. The worst corner
is given with the margin to the specification's limit. The wire-load table
further down gives every row at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst figure
     - Margin
     - Bench
   * - Output frequency at the window's slow edge, slowest band
     - at most 1.6 GHz
     - 1.335 GHz at ff
     - 0.265 GHz
     - ring (transistors)
   * - Output frequency at the window's fast edge, fastest band
     - at least 3.2 GHz
     - 3.876 GHz at ss
     - 0.676 GHz
     - ring (transistors)
   * - Overlap of adjacent bands
     - at least 5%
     - 8.19% at ff
     - 3.19 points
     - ring (transistors)
   * - First reference spur, 3.2 GHz, N = 32
     - at most -35 dBc at ss
     - -70.7 dBc at ss (floor -86.9 dBc)
     - 35.7 dB
     - loop (transistors)
   * - Cancellation of the 100 MHz control ripple, band nearest 3.2 GHz, vc
       at vmid
     - at least 10 dB at tt, 6 dB elsewhere
     - 17.2 dB at tt, 13.5 dB at ff
     - 7.2 dB, 7.5 dB
     - ff (transistors)
   * - Phase margin with feed-forward on, every ratio
     - at least 55°
     - 58.3° at ss
     - 3.3°
     - model
   * - Closed-loop bandwidth, every ratio
     - 2.1 to 3.9 MHz
     - 2.92 MHz at ss, 3.64 MHz at ff
     - 0.26 MHz
     - model
   * - Lock after the band search, to 5 ps
     - at most 3 us
     - 2.45 us at ss
     - 0.55 us
     - model
   * - Random jitter, 10 kHz to 50 MHz (estimate)
     - at most 5 ps at ss
     - 5.74 ps at ss
     - -0.74 ps, not met
     - noise (device noise and impulse sensitivity)
   * - Power of the transistor loop at 3.2 GHz, clock tree included
     - at most 14 mW at tt
     - 3.08 mW at tt (3.70 mW at ff)
     - 10.9 mW
     - loop (transistors)
   * - Output duty cycle, 20 seeds
     - 46 to 54%
     - 51.34% at ss, 48.89% at ff
     - 2.66 points
     - duty (transistors)
   * - Model against transistor loop after a 50 ps step
     - at most 20%
     - 2.40% at tt
     - 17.6 points
     - loop

The spur at ff, -93.4 dBc, lies under its floor of -86.5 dBc, the fit at
1.4 f_ref where the loop puts no tone, so it says only that the spur there is
below about -87 dBc.

Random jitter
~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate. It is built from the ring's impulse
sensitivity, measured with small charge kicks, and from ``.noise`` of every
block at its operating point, each source shaped by the loop model's transfer
functions and integrated from 10 kHz to 50 MHz. Every device carries
BSIM-CMG's default flicker and thermal parameters, because the kit's noise
section is empty. The row is missed at ss by 0.74 ps after three attempts
(Design failures, "Random jitter over the row at the slow corner"). Every
share scales with K_VCO/f, which is 1.29 /V at ss. The seven-bit bank's finer
step would let K_VCO/f come down at ss, but cold at the low supply it is
already 0.50 /V, where the band overlap misses its row.

.. list-table::
   :header-rows: 1

   * - Source
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - R_HF through the feed-forward path
     - 1.92
     - 2.84
     - 1.34
   * - R1
     - 1.76
     - 2.63
     - 1.25
   * - Ring stages
     - 1.76
     - 2.64
     - 1.58
   * - Regulator
     - 1.59
     - 2.45
     - 1.12
   * - Ring's supply sources
     - 1.62
     - 2.21
     - 1.25
   * - Pump
     - 0.25
     - 0.37
     - 0.17
   * - Bias block
     - 0.13
     - 0.16
     - 0.13
   * - Centring path
     - 0.05
     - 0.04
     - 0.07
   * - Reference input
     - 0.003
     - 0.006
     - 0.002
   * - Total (rms sum)
     - 3.89
     - 5.74
     - 2.95

The phase noise at 3.2 GHz is -100.2, -90.7 and -105.9 dBc/Hz at 100 kHz,
1 MHz and 10 MHz at tt, and -95.5, -86.6 and -103.8 dBc/Hz at ss (noise
bench, CI run of commit ac01014). White
noise sets every share inside the band. The loop's high-pass removes the
ring's flicker noise below the crossover of 1.7 to 2.1 MHz.

Output clock
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - Duty, nominal devices
     - 50.03%
     - 50.33%
     - 49.71%
   * - Duty, lowest to highest of 20 seeds
     - 49.26 to 50.91%
     - 49.61 to 51.34%
     - 48.89 to 50.50%
   * - Duty spread, 1 sigma
     - 0.49 points
     - 0.51 points
     - 0.48 points
   * - clkout low and high
     - -0.011 and 0.712 V
     - -0.006 and 0.674 V
     - -0.014 and 0.751 V
   * - Output buffer power
     - 2.00 mW
     - 1.77 mW
     - 2.25 mW

The duty bench runs the regulator, bias block, ring and output buffer in open
loop at the band nearest 3.2 GHz, with the clock-tree root on clkout, and
measures at clkout's mid-swing. The total power of the IP at tt, with the
logic's power from its routed netlist, is not given yet, because the logic's
OpenROAD flow is not built. The analog part takes 3.08 mW.


Changes from the original design
--------------------------------

Tomrel follows Agarwal et al., "Zero-Power Feed-Forward Spur Cancelation for
Supply-Regulated CMOS Ring PLLs" (Sections III and IV), a 65 nm design at
1 GHz from a 10 MHz reference. These parts changed, each for the reason given.

.. list-table::
   :header-rows: 1

   * - Original
     - Tomrel
     - Why
   * - 1.5 V thick-oxide regulator feeding a 1 V core
     - one 0.7 V core rail and a thin-oxide pass PMOS
     - ASAP7 has one oxide, so the regulator must work from the core rail with about 80 mV of dropout
   * - f_REF 10 MHz, f_HF 1.5 MHz, f_LDO 70 MHz
     - 100 MHz, 14.3 MHz, 700 MHz
     - the notch lies at f_R, where f_R² = f_HF · f_LDO, so both scale with the reference
   * - loop bandwidth 0.35 MHz
     - 3 MHz closed loop, crossover about 1.9 MHz
     - the same ratio to the reference, and the crossover kept below f_HF / 7
   * - all ring current through the tuning PMOS
     - a fixed PMOS source from the bias block plus a degenerated tuning PMOS
     - a tuning PMOS alone near threshold at a 0.7 V rail gives 10 to 50 GHz/V
   * - fixed band
     - 7-bit band bank and a band search, N = 16 to 32
     - one design covers 2:1 at every corner
   * - R_HF grounded with the path off
     - R_HF on the bypassed vl0 in both modes
     - equal DC on ffx, so the mode can change while locked
   * - phase detector of precharged flip-flops
     - the same, with a reset delay and a hold input
     - a dead zone at ASAP7 speeds; the pump is off during band search
   * - fixed ring bias
     - a bias block with a temperature-falling share, and a centring path
     - the ring speeds up about 43% from -40 to 105 °C at a fixed band

The notch
~~~~~~~~~

The feed-forward path cancels the ring's control ripple at f_R, where
f_R² = f_HF · f_LDO. With both measured by the ff bench with the ring
oscillating (CI run of commit ac01014), f_HF stands at 13.96, 11.05 and
18.22 MHz and f_LDO at 700.5, 512.3 and 957.7 MHz at tt, ss and ff, so f_R
lies at 98.9, 75.2 and 132.1 MHz. The cancellation at 100 MHz is 17.2, 22.8
and 13.5 dB against the rows' 10 dB at tt and 6 dB at every corner. f_HF
moves with R_HF · C_HF and f_LDO with the regulator's resistors and Cm, so
both follow the passives' spread, and f_LDO also falls with temperature,
which is why f_R sits low at ss. C_HF is 1.2 pF, not the 0.8 pF of the plan,
with R_HF at 9.1 kohm, because R_HF's noise reaches vl as kT/C_HF. The loop
model's cancellation, from the ring's frequency gain with the model bench's
figures, reads 29.7, 18.5 and 22.7 dB at 100 MHz (CI run of commit
ac01014), against the ff bench's 17.2, 22.8 and 13.5 dB from the ripple of the
ring's current (see the cancellation plot). The two differ by up to 12.5 dB,
and the gap is not explained yet. The rows are judged on the ff bench.


Layout
------

Nothing is drawn on ASAP7. No block has a layout, so there is no DRC or LVS
result, no extracted netlist and no layout fault among the planted faults.
The specification asks for a planted layout fault only where there is a
layout, and this one stays listed in ``signoff/pending`` as ``fault_layout``.
The wire-load table stands in for the layout's parasitics: an extracted ring
runs at about 0.45 to 0.8 of its schematic speed, so a drawn design would
need its bands recentred.

Wire loads doubled
------------------

Nothing is drawn, so every bench ran again at every corner with the wire
load on every local net doubled, from 0.15 to 0.3 fF (``make wires``, run of
commit 8fee57e, whose blocks and benches are those of commit 0b0e66a). That
run predates the seven-bit bank and has not been repeated on it. No row that
is met at the estimated load is missed at the doubled one. The rows
already missed stay missed: random jitter at ss rises from 5.61 to 5.73 ps,
and the ring's spread does not move.

The wire load is small beside every node's own capacitance, so the
continuous figures move little: the fastest band slows by 0.4% (4.157 to
4.140 GHz at tt, 3.381 to 3.367 GHz at ss), the band overlap, cancellation,
phase margin, power and duty move in their third or fourth digit, and the
loop bandwidth moves by at most 0.05 MHz. The figures that move more do so
because a band choice or a lock point changed:

- The search margin falls from 6.34 to 4.76% at ss and from 5.68 to 4.90% at
  tt, because the slightly slower bands put a ratio's target at a new place
  in its band. The worst ratio keeps 2.9% at ff against the 2% row.
- The ramp margin at ss falls from 49.5 to 38.4 mV, for the same reason,
  against the row's 0 mV.
- The spur reads -91.7 dBc at ss (floor -81.5 dBc, so under its floor) and
  -72.2 dBc at ff (floor -113.0 dBc), against -74.2 and -95.5 dBc at the
  estimated load. The spur lies within about 15 dB of the floor of the
  measurement, which moves with the run's time steps, so its figure scatters
  by tens of dB between runs while staying 37 dB or more under the row.
- The model's agreement with the transistor loop reads 4.71% at ff against
  2.56%, and the lock figure at ss 0.03 ps against 0.61 ps.

The table below gives every row at every corner where it is judged, with the
figure and margin at both loads.

.. include:: wires.rst
   :start-line: 3


Crossings of the ranges
-----------------------

Each block's shortest bench ran once at the crossings that the
specification's ranges allow: slow devices cold, fast devices hot at both
supplies, and the passives' corners against the devices'. The table below is
generated by ``make crossings`` from the cp, ff and ring runs of commit 7d5e460
and the model runs of commit 822ca4f, whose circuits are the same. Every row
of the cp, ff and model benches is met at every crossing, and the bank holds
3.2 GHz and 1.6 GHz at vmid with 2% of search margin on both benches' seeds.
At -40 °C with the low supply the band overlap falls under 5% (2.21% with ss
devices, 3.04% with ff devices), which stands in ``signoff/pending``, and the
ring's spread misses its row as at the corners.

.. include:: crossings.rst
   :start-line: 3


Plots
-----

``make plots`` draws these from a sign-off run's folder, and each file names
its run in its description.

.. figure:: plots/tuning_tt.png

   Every band's frequency at vc = 0.26 V, vmid and 0.39 V at tt (CI run of commit ac01014). The
   plots ``tuning_ss.png`` and ``tuning_ff.png`` give the other corners.

.. figure:: plots/lock.png

   Phase error of the loop bench's settling run after its 50 ps step, and of
   the ten cycles of the whole transistor loop, at each corner (CI run of commit ac01014).

.. figure:: plots/ramp_ss.png

   vc and vt while the die ramps from -40 to 105 °C after a cold calibration
   and back after a hot one, N = 32, at ss (loop model on the model bench's
   figures, CI run of commit ac01014). The window's edges and vt's flags are dotted.

.. figure:: plots/phase_noise_ss.png

   Output phase noise at 3.2 GHz by source at ss, an estimate from simulated
   device noise with BSIM-CMG's default noise parameters (CI run of commit ac01014).

.. figure:: plots/cancellation.png

   The ring's frequency gain from vc with the feed-forward path off over on,
   from the loop model, and the ff bench's measured cancellation of the ring
   current's ripple at 100 MHz (CI run of commit ac01014).

