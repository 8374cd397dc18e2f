Design
======

Loop and blocks
---------------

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
block ``bias`` sinks the diode's current from the port isum. Diode and fixed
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

The control logic in ``rtl/`` runs from refclk. After start it holds vc at vmid
for ``SETTLE_CYCLES`` reference cycles (2000, 20 us, against the 3.41 us that
the hold bench needs at ss), searches the 128 bands by successive
approximation in seven steps with a 128-cycle count at vmid, compares the result with its
neighbour, releases hold with the divider restarted on the same edge, and
declares lock after four 64-cycle windows with a constant
reference-minus-feedback edge difference. Any change of that difference while
locked is a loss of lock, so a single cycle slip is caught. oe stays low until
lock.

While the loop is locked, and through the check that follows an ff_en write,
the logic raises track, and the centring path ``center`` integrates vc − vmid
into vt. track is registered and rises and falls with oe, so it falls on a
loss of lock, on a new search (start or auto-relock) and when enable is
cleared. A ratio written while locked takes effect only at the next start.
``center`` raises range_flag when vt comes within 50 mV of either end of its
range. The logic synchronises the flag in two refclk flops and treats it as a
cycle slip: lol is set, and the part searches again under auto-relock or
stops in the lost state.

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Function
   * - hold
     - out
     - holds vc at vmid and the phase detector in reset, presets vt to vt0
   * - en
     - out
     - enables the regulator
   * - ff_en
     - out
     - feed-forward on
   * - band[6:0]
     - out
     - ring band
   * - ratio[2:0]
     - out
     - counter ratio code
   * - divrstb
     - out
     - divider reset, active low
   * - oe
     - out
     - clkout enable
   * - track
     - out
     - lets ``center`` integrate
   * - fbclk
     - in
     - feedback clock
   * - range_flag
     - in
     - vt within 50 mV of either end of its range

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
   * - 0
     - CTRL
     - 0 enable, 1 start, 2 ff_en (reset 1), 3 auto-relock, 4 band override
   * - 1
     - RATIO
     - 2:0 ratio code, N = 16 + 4 × code; codes 5 to 7 are refused and set bit 7
   * - 2
     - BAND
     - override band on write, current band on read
   * - 3
     - STATUS
     - 0 locked, 1 lol (sticky, write 1 to clear; a cycle slip or the range flag), 2 cal_fail, 3 busy, 7:4 state


Loop behaviour at the corners
-----------------------------

The ten transistor cycles start from the preset run's last state, with the
ring's kickback on vc and ffx kept and ffx at the open ring's own value. An
earlier start solved isum at the operating point against vl's instantaneous
value and set vc at C1, and the ring then sped up by 0.014% over the first
35 ns at tt, which moved the cycles 8.83 ps from settled (CI run of commit
3769454; Design failures, "Transistor cycles drifting from their start").
Started at the fits' lock point and the charge-balance offset, they stay
within 1.93, 3.23 and 1.75 ps of that offset at tt, ss and ff, so the spur is
given at every corner (CI run of commit 09ab37c). The offset lies within
0.41 ps of the settling run's settled error at every corner.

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

C_HF is 1.2 pF rather than the plan's 0.8 pF, and R_HF 9.1 kohm, so f_HF sits
at the plan's 14.3 MHz at tt. R_HF's thermal noise reaches vl below f_HF as
kT/C_HF, and the larger capacitor cut its share of the jitter at ss from 3.52
to 2.79 ps for about 2 degrees of phase margin. The regulator's input select
switches are 16 fins wide and its first stage runs at twice the current that
f_LDO needs, for the same reason (Design failures, "Random jitter over the
row at the slow corner"). The worst phase
margin over the ratios is 58.5, 58.3 and 58.8 degrees at tt, ss and ff
(model bench, CI run of commit 0b0e66a), against 60.3, 60.2 and 60.2 with
the earlier C_HF (CI run of commit 09ab37c).

Four planted faults guard the design: ``cp_hold_cap`` (the pump's held-gate
capacitor written 2 fF) must fail ``cp_window`` (12.9% at ss and 15.0% at tt,
development runs of commit 3fb8927), ``cp_mirror_ratio`` (the pump's source
written as a 16:1 mirror from icp) must fail ``pump_current`` (5.41, 4.74 and
6.39 uA at tt, ss and ff, same commit), ``logic_lol_threshold`` the logic bench,
and ``center_ct_digit`` (C_T written 8 pF) the centring bandwidth row.

Charge pump
-----------

The pump takes its current from icp, which the bias block sinks. Its P
reference has four times the source's fins and a quarter of its resistance,
so I_CP is a quarter of icp, 16 uA at tt for the 64 uA that the bias block's
copy of the ring current gives there. An eighth of icp runs through an N diode
that sets the N cascode gate, and a copy of it through a P diode that sets the
P cascode gate and the keeper's tail. Each diode sits on a resistor that drops
what the pump's resistor on its side does, so the cascode gates follow I_CP
and the mirrors keep their drain voltage over the range that icp moves
through with temperature and centring. The pump was sized for 11 to 25 uA,
and the cp bench's cold and hot cases put I_CP at 9.0 to 26.8 uA (up at
0.665 V and 105 °C on ss devices, down at 0.665 V and -40 °C on ff devices,
CI run of commit 09ab37c).
The window holds at both ends, and the pump row's 10 uA floor
has little room at ss, which a change of the ring's current must watch.

The cp bench runs the pump at the corner itself and at two more cases on the
corner's process and passives: 0.665 V and -40 °C with vt at its upper flag
(0.525 V), where icp is highest, and 0.665 V and 105 °C with vt at its lower
flag (0.195 V), where it is lowest. Each case sets its temperature and supply
after the corner's header, and the bench refuses a run whose log or supply
shows other conditions. ``mismatch_pct`` is the worst of the three cases under
the bench's seed, and ``icp_ua`` is the mean of the up and down currents at vmid
in the corner's own case, which the ``pump_current`` row judges. The bench also
prints each case's currents and mismatch. These figures come from development
runs of commit e92eaad with the stand-in bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Up at vmid
     - Down at vmid
     - Mismatch
     - CPU
   * - tt
     - corner
     - 19.81 uA
     - 19.89 uA
     - 0.63%
     - 116 s
   * - tt
     - 0.665 V, -40 °C
     - 19.47 uA
     - 19.51 uA
     - 0.31%
     -
   * - tt
     - 0.665 V, 105 °C
     - 19.77 uA
     - 19.97 uA
     - 1.70%
     -
   * - ss
     - corner
     - 16.95 uA
     - 17.08 uA
     - 1.61%
     - 106 s
   * - ss
     - 0.665 V, -40 °C
     - 16.74 uA
     - 16.76 uA
     - 0.27%
     -
   * - ss
     - 0.665 V, 105 °C
     - 16.95 uA
     - 17.08 uA
     - 1.61%
     -
   * - ff
     - corner
     - 23.66 uA
     - 23.75 uA
     - 0.51%
     - 128 s
   * - ff
     - 0.665 V, -40 °C
     - 23.12 uA
     - 23.17 uA
     - 0.36%
     -
   * - ff
     - 0.665 V, 105 °C
     - 23.53 uA
     - 23.81 uA
     - 1.83%
     -

At the crossings ss -40 °C and ff 105 °C at 0.665 V the worst case gave 1.61%
and 1.83%, and ``icp_ua`` 16.75 and 23.67 uA (cp bench with ``--at``, same
commit).

To check the ends of the range before the bias block's copy exists, the pump
was run alone with an ideal sink on icp at 100 and 110 uA cold and at 44 and
40 uA hot, with the bench's seed and vc swept from 0.20 to 0.45 V
(development runs, same commit). The table gives each edge's current against
its value at vmid.

.. list-table::
   :header-rows: 1

   * - Process
     - Case
     - icp
     - I_CP
     - Mismatch
     - Up at 0.39 V
     - Down at 0.26 V
   * - tt
     - 0.665 V, -40 °C
     - 100 uA
     - 27.57 uA
     - 0.32%
     - -0.25%
     - -0.17%
   * - tt
     - 0.665 V, -40 °C
     - 110 uA
     - 30.06 uA
     - 0.39%
     - -0.37%
     - -0.23%
   * - tt
     - 0.665 V, 105 °C
     - 44 uA
     - 12.92 uA
     - 1.41%
     - -0.25%
     - -0.28%
   * - tt
     - 0.665 V, 105 °C
     - 40 uA
     - 11.86 uA
     - 1.40%
     - -0.22%
     - -0.26%
   * - ss
     - 0.665 V, -40 °C
     - 100 uA
     - 27.11 uA
     - 0.63%
     - -0.58%
     - -0.33%
   * - ss
     - 0.665 V, -40 °C
     - 110 uA
     - 29.51 uA
     - 1.13%
     - -0.94%
     - -0.47%
   * - ss
     - 0.665 V, 105 °C
     - 44 uA
     - 12.69 uA
     - 1.27%
     - -0.33%
     - -0.30%
   * - ss
     - 0.665 V, 105 °C
     - 40 uA
     - 11.65 uA
     - 1.23%
     - -0.29%
     - -0.29%
   * - ff
     - 0.665 V, -40 °C
     - 100 uA
     - 28.05 uA
     - 0.31%
     - -0.14%
     - -0.12%
   * - ff
     - 0.665 V, -40 °C
     - 110 uA
     - 30.58 uA
     - 0.31%
     - -0.17%
     - -0.14%
   * - ff
     - 0.665 V, 105 °C
     - 44 uA
     - 13.18 uA
     - 1.62%
     - -0.21%
     - -0.26%
   * - ff
     - 0.665 V, 105 °C
     - 40 uA
     - 12.10 uA
     - 1.63%
     - -0.19%
     - -0.25%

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

Band bank
---------

Each ring stage carries 70 fF fixed and seven binary banks of 5.5 fF a unit,
each behind an NMOS switch of 5 fins a unit whose node is pulled to vdd while
it is off. The period grows by about 2 to 2.5% of band 0's for each code, so
the largest step, from band 0 or across a carry near the fast end, is 2.70%
at ss and -40 C and 2.21% at ff and 105 C, and the 128 codes span 4.5:1 and
3.8:1 there at vmid (``make crossings``, runs of commit 7d5e460). The search holds vc at vmid while it counts, and calibration can
run anywhere from -40 to 105 C, so the bank is set at vmid rather than at the
window's edges. Band 0 must reach 3.2 GHz with 2% of search margin at the
slowest conditions (ss devices, 0.665 V, ss passives, at -40 and 105 C), and
band 127 must stay under 1.6 GHz with the same margin at the fastest (ff
devices and passives at 0.735 and 0.665 V, at -40 and 105 C), on the ring
bench's seed and on the loop bench's, each at its own vmid. The ring bench
prints both seeds' end bands, and the project rows ``bank_fast_end`` and
``bank_slow_end`` judge them at ss and ff. The filter's buffer moves vmid with
the seed, and on the loop's seed at ss and -40 C band 0 runs at 3.423 GHz,
5.5% under the ring bench's seed, which set the fixed capacitance. The six-bit bank it
replaces reached only 3.165 GHz there (Design failures, "Bank short of
3.2 GHz at vmid").

Crossings
---------

``make crossings`` runs the cp, ff, ring and model benches once at each
crossing of the specification's ranges, with each bench's own seeds, and
writes every row and figure to ``doc/crossings.rst``. The table below gives
the cp, ff and ring runs of commit 7d5e460 (8,340 s of CPU) and the model runs
of commit 822ca4f (2,472 s), whose circuits are the same (its vco differs by a comment). Every row of the cp,
ff and model benches is met at every crossing, the model's phase margin most
narrowly at ff with ss passives (55.96 degrees). The bank spans 3.2 GHz at
vmid with band 0 at 3.423 GHz on the loop's seed at ss and -40 C, and 1.6 GHz
with band 127 at 1.397 GHz at ff and 105 C. Cold at the low supply K_VCO/f
falls to about 0.5 /V, and adjacent bands overlap by less than the 5% row.
The ring's spread is over its row everywhere, as at the corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band overlap (≥ 5%)
     - K_VCO/f
     - Bands at vmid
     - Band 0 at vmid, loop's seed
     - Search margin (≥ 2%)
     - Bandwidth
     - Lock time
     - Cancellation
     - I_CP
   * - ss, 0.665 V, -40 C
     - 2.21% (missed)
     - 0.50 /V
     - 0.798 to 3.622 GHz
     - 3.423 GHz
     - 3.22%
     - 3.11 MHz
     - 2.45 us
     - 16.0 dB
     - 17.5 uA
   * - ff, 0.735 V, 105 C
     - 15.4%
     - 1.33 /V
     - 1.397 to 5.355 GHz
     - 5.330 GHz
     - 4.59%
     - 2.87 MHz
     - 1.25 us
     - 14.6 dB
     - 14.1 uA
   * - ff, 0.665 V, 105 C
     - 14.7%
     - 1.33 /V
     - 1.338 to 5.138 GHz
     - 5.105 GHz
     - 6.53%
     - 2.88 MHz
     - 1.21 us
     - 14.6 dB
     - 14.0 uA
   * - ff, 0.665 V, -40 C
     - 3.04% (missed)
     - 0.54 /V
     - 1.310 to 4.971 GHz
     - 4.680 GHz
     - 3.75%
     - 3.37 MHz
     - 1.44 us
     - 12.3 dB
     - 23.6 uA
   * - ss devices, ff passives
     - 12.1%
     - 1.18 /V
     - 1.261 to 5.106 GHz
     - 5.026 GHz
     - 5.71%
     - 2.94 MHz
     - 1.27 us
     - 15.3 dB
     - 15.3 uA
   * - ff devices, ss passives
     - 8.94%
     - 0.82 /V
     - 0.871 to 3.708 GHz
     - 3.484 GHz
     - 3.21%
     - 3.72 MHz
     - 2.36 us
     - 19.1 dB
     - 17.2 uA

Hold bench
----------

``make hold`` runs the hold bench outside CI: pfd, cp, lpf, ldo and vco under
the loop's instance names, 20 seeds, from vc = 0 and 0.6 V with en low and
vl0 at 0 V. Its figures, from commit 76ad7fc, are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vmid
     - Buffer offset, worst / rms
     - vl from final at 3.08 us
     - Settling time, worst
   * - ss
     - 0.3087 V
     - +15.9 / 8.5 mV
     - -3.41 mV
     - 3.41 us
   * - ff
     - 0.3412 V
     - -14.1 / 8.0 mV
     - -0.14 mV
     - 2.10 us

Bias block
----------

``bias`` makes the ring's bias current and the pump's reference from one sum.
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

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vt
     - in
     - Centring voltage, gates only
   * - ibias
     - in
     - The IP's 10 uA bias node, start-up only
   * - isum
     - out
     - Sinks the ring's bias current from the vco's bias diode
   * - icp
     - out
     - Sinks the pump's reference current, 64 uA at tt
   * - vdd, vss
     - supply
     -

At tt, 25 C, vt at vt0 and nominal devices the threshold share is 56.2 uA and
the pair adds 7.4 uA, so the sum and isum are 63.6 uA and icp is 64.4 uA
(operating point, development run of commit a3002e4). The sum falls to 0.58 of
its -40 C value at 105 C at every corner. With vt at vt0, icp is 39.8 uA at ss
and 91.1 uA at ff, and 67.4 uA at ss -40 C and 53.0 uA at ff 105 C, so the
pump's 4:1 mirror gives I_CP from 10.0 to 22.8 uA. The block has 109 devices, against
74 before. With the vco's 82 (50 before) the transistor loop holds 771 devices
instead of 704, so its transistor runs cost about 10% more CPU.

The ring bench prints ``spread_pct``, one sigma of the ring's frequency over the
twelve named seeds spread00 to spread11 with every device of the regulator,
the bias block and the vco drawn, in band 7 at vmid with vt at vt0. It also
runs the bench's own seed at -40 and 105 C (``option temp``, which the bench
checks took effect) with vt at vt0 and at both flags (0.293 and 0.721 of the
supply), and prints the reach up and down at each temperature, the drift
between the two temperatures at vt0 and the reach margin. The margin is the
smallest reach less the drift's size, half a band step (2%) and one count
(0.78%). The ring bench also runs band 0 and band 127 at vmid on the loop
bench's seed, with that seed's own vmid from the filter's buffer, and prints
the slower band 0 and the faster band 127 of the two seeds. The figures below
come from the ring bench runs of the CI run of commit ac01014, on the
seven-bit bank, where band 7 lies near 3.3 GHz at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ring spread, twelve seeds (row: at most 5%)
     - 9.95%
     - 10.84%
     - 9.49%
   * - Drift at vt0, -40 to 105 C, band 7
     - 1.51%
     - 0.91%
     - 2.74%
   * - Reach up / down at -40 C
     - 11.91 / 9.45%
     - 7.94 / 8.43%
     - 14.12 / 9.65%
   * - Reach up / down at 105 C
     - 13.40 / 8.69%
     - 13.70 / 8.82%
     - 13.07 / 8.53%
   * - Reach margin
     - 4.41%
     - 4.25%
     - 3.01%
   * - Slowest band at vc = 0.39 V, fastest at 0.26 V
     - 0.994, 4.691 GHz
     - 0.726, 3.876 GHz
     - 1.335, 5.595 GHz
   * - Band 0 and band 127 at vmid, ring bench's seed
     - 4.385, 1.051 GHz
     - 3.656, 0.804 GHz
     - 5.189, 1.369 GHz
   * - Band 0 and band 127 at vmid, loop's seed
     - 4.215, 1.007 GHz
     - 3.621, 0.795 GHz
     - 4.889, 1.286 GHz
   * - Largest band step at vmid (row: at most 4%)
     - 2.44%
     - 2.73%
     - 2.16%
   * - K_VCO/f at vmid, band nearest 3.2 GHz
     - 1.02 /V
     - 1.29 /V
     - 0.75 /V
   * - Ring bench CPU
     - 1194 s
     - 1372 s
     - 1133 s

The spread misses its row at every corner (Design failures, "Ring spread
under the offsets"). Every divider release counts right at every corner, up
to 5.6 GHz at ff, since the last case runs 3.5 periods past its count. At tt
the bias block alone spreads the ring by 7.1%, the
vco's bias diode and fixed source by 5.3%, the regulator by 2.0%, the tuning
PMOS by 1.5% and the ring stages by 1.4% (twelve seeds on one group at a time,
development runs of commit a3002e4, on the six-bit bank). The two mirrors that set the ring's
current, the sum diode to isum and the vco's diode to its fixed source, share
about 0.23 V of source drop at -40 C, where isum sits 0.185 V above ground, so
each unit's 20 mV offset is worth about 7% of its current.

``make ring-groups`` draws the twelve spread seeds on one device group at a
time, every other device at zero offset, in the ring bench's own deck (band 7
at vmid, vt at vt0). The groups add seed by seed within 0.34% of the ring's
frequency, so the table gives each group's share of the spread. The run below
is that bench at tt on commit 6de5703 (133 runs, 639 s of CPU).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Spread, 1 sigma
   * - vco's bias diode
     - 16
     - 3.21%
   * - vco's fixed source
     - 16
     - 3.93%
   * - bias block's sum diode
     - 24
     - 3.32%
   * - bias block's ring outputs
     - 24
     - 2.40%
   * - the four mirror halves together
     - 80
     - 6.85%
   * - centring share
     - 31
     - 2.96%
   * - threshold reference
     - 23
     - 1.77%
   * - regulator
     - 92
     - 1.87%
   * - tuning PMOS
     - 4
     - 1.45%
   * - ring stages
     - 24
     - 1.38%
   * - every other device together
     - 208
     - 4.54%
   * - every device drawn
     - 288
     - 10.01%

No single group carries the spread. Every mirror that sets the ring's current
runs in weak inversion, and its source resistors divide the offsets only about
four times, so 5% needs about four times the instances in the four mirror
halves and the reference, and the tuning, centring and regulator shares
halved. That change waits until the specification stands.

A ``.noise`` run of the bias block and the ring (``model/bias.py``) gives the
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

.. list-table::
   :header-rows: 1

   * - Relative noise of the ring's bias current
     - tt
     - ss
     - ff
   * - 10 kHz
     - 3.4e-7 /sqrt(Hz)
     - 4.2e-7
     - 2.9e-7
   * - 100 kHz
     - 3.3e-8
     - 3.6e-8
     - 3.4e-8
   * - Highest above 1.9 MHz (budget 1.2e-8)
     - 1.50e-9
     - 1.73e-9
     - 1.45e-9
   * - Jitter through the loop, 10 kHz to 50 MHz (budget 1 ps at ss)
     - 0.81 ps
     - 0.81 ps
     - 0.94 ps

``make bias-startup`` ramps the supply and ibias from zero to their levels in
1 us at tt, ss, ff, ss at -40 C and ff at 105 C, with vt at the preset's share
of the supply and hold following the supply, as the sequencer asserts it from
reset. It times each output to within 1% of its final current. Every case
starts within the 20 us of the plan (development run of commit e7144aa, 12 s
of CPU).

.. list-table::
   :header-rows: 1

   * - Case
     - isum
     - icp
     - Time to 1%
   * - tt
     - 63.3 uA
     - 64.4 uA
     - 1.27 us
   * - ss
     - 38.8 uA
     - 39.7 uA
     - 1.55 us
   * - ff
     - 90.0 uA
     - 91.2 uA
     - 1.13 us
   * - ss, -40 C
     - 66.4 uA
     - 67.4 uA
     - 1.69 us
   * - ff, 105 C
     - 51.9 uA
     - 53.1 uA
     - 1.09 us

Centring path
-------------

``center`` holds vc at vmid after lock. A PMOS pair, split into 40 instances a
side, compares vc with the filter's vmid divider, and a symmetrical load with
1:4 output mirrors charges C_T (80 pF times cspread) at the output vt. vt
falls while vc is above vmid, and a higher vt makes the ring faster. Each
mirror device is split into 12 instances, or 18 in the PMOS mirror. The
mirrors drop 60 mV (vmid side), 150 mV (inner) and 40 mV (PMOS) on source
resistors at balance, which cuts their share of the offset. The pair's
devices are 1 um long, which lifts the tail node and leaves the vc side its
drain voltage above the inner mirror's drop at ss. The block draws about
1.7 uA from two long copies of ibias.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vc, vmid
     - in
     - Control voltage and the filter's vmid divider, gates only
   * - hold
     - in
     - High: vt is switched to its preset vt0 (0.464 of the supply)
   * - track
     - in
     - High: vt integrates; hold has priority
   * - ibias
     - in
     - The IP's 10 uA bias node
   * - vt
     - out
     - Ring bias input, held on C_T while neither is high
   * - flag
     - out
     - High while vt is under 0.30 or over 0.755 of the supply

While neither hold nor track is high, the output sink is off and the source
lifts the transconductor's output to vdd, so the track switch's gate lies at
least vt below both its terminals. The preset divider draws current only
while hold is high, and its output otherwise rests at vdd.

The model bench measures the block alone under the loop's instance path
(``xpll.xcenter``) at each corner. It reads gm_T and the offset from a sweep of
vc with vt forced at vt0, the range ends where the output current with 0.1 V
of input overdrive falls to 80% of its value at vt0, and the flag edges from a
sweep of vt. It also gives the offset over 20 named seeds as its mean's size
plus three deviations. Since vt is forced, each sweep reads the net current
into vt, so the figure at ss includes the leakage onto C_T at 105 °C. The
offset sweeps start at vmid and carry a 1 Tohm shunt on every node, without
which some seeds found no operating point at ff (Design failures, "Centring
offset over its budget"). The model bench runs of commit 47a3823 gave these
figures with the loop's seed.

.. list-table::
   :header-rows: 1

   * - Corner
     - vt0
     - Range ends
     - Flag edges
     - gm_T
     - 3-sigma offset over 20 seeds
     - Loop seed offset
   * - tt
     - 0.318 V
     - 0.130 to 0.592 V
     - 0.205, 0.505 V
     - 781 nS
     - 22.4 mV
     - 3.1 mV
   * - ss
     - 0.303 V
     - 0.134 to 0.557 V
     - 0.195, 0.475 V
     - 517 nS
     - 22.8 mV
     - 2.9 mV
   * - ff
     - 0.334 V
     - 0.135 to 0.588 V
     - 0.215, 0.525 V
     - 1210 nS
     - 22.3 mV
     - 4.2 mV

The same runs give the preset's settling and the drift of vt while it is
held. The settling time is integrated from the preset's current against vt,
from the farther end of a sweep over 0.2 to 0.8 of the supply to within
1 mV of vt0. The drift is the net current into vt at vt0 with hold and track
low, over C_T. The settling is well inside the sequencer's 20 us wait.

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset settling
     - Hold drift
   * - tt
     - 10.1 us
     - -0.22 mV/ms
   * - ss
     - 12.7 us
     - -0.12 mV/ms
   * - ff
     - 7.5 us
     - -0.39 mV/ms

Model bench
-----------

The model bench (``benches/loop.py model``) measures every block with the
loop's seed through the listed cells, writes the figures to
``model_params.json`` in its run folder and runs the loop model and its
time-domain run on them at every ratio. It runs its block simulations side by
side, at most three ngspice processes at once, each in its own folder with one
thread, and starts each run as soon as the runs it needs have ended. The even
bands and band 127 at vmid are read in three interleaved sessions, and each odd
band takes the period midway between its neighbours, since the bank adds the
same capacitance for each code. Every sixteenth band and band 127 are read at
the window edges in two sessions, and the other bands take their vmid figure
times the edge-to-vmid ratio interpolated between them. The ring's gain, vl step and temperature runs, the regulator's tones, the
filter's AC run and the centring block's sweeps run beside them. A ring run
gives the same data alone or in a session, so the split changes no figure.
The corner's own temperature is one of the table's three (-40, 25 and
105 °C), so its ring runs are that temperature's. The centring block's offset
and gm_T come from the loop's seed, in a sweep that solves its own first
point. The 20 named seeds' sweeps start from that seed's node voltages at vmid
as nodesets, which moves each seed's offset by at most 10 uV and spares each
start its gmin stepping. The pump's pulse run stops after the first level at
or above vmid. The five ratios and the cold start then run in three processes.
The bench prints ``cpu_s`` with every child's CPU. Each cut and its effect on
the figures is in Design failures, "Model bench too long for its planted
fault".

Transistor loop bench
---------------------

The whole transistor loop would need about 1 us after a 50 ps step to come
within 5 ps, which costs hours a corner, so ``benches/loop.py loop`` uses the
specification's two-run fallback at every corner. All of its runs use the
loop's own mismatch seed, and every device keeps the instance path it has in
``blocks/tomrel_pll.sp``, so each one carries the same offset in every run.

The bench first runs the stages that both of its branches need.

1. vmid is read from the filter's own buffer with hold high. The band nearest
   3.2 GHz at that vmid is found by a binary search of short open-loop runs of
   the regulator, ring and output buffer, then compared with its neighbour.
2. Four open-loop runs in that band fit the ring's frequency against vc and vl
   (a square term in vc) and its supply current against both, averaged by
   time over whole ring periods. vc is forced on the filter's C1 node, so vc
   keeps its R1, C2 and C_HF and carries the ring's own ripple. The first run
   measures after 60 ns, once the bank nodes have settled, and the others
   start from its final state, the two gain runs side by side. These runs
   take the same 5 ps step and tolerances as the transistor cycles, because
   trap's ring frequency depends on the step by a few hundredths of a
   percent. The last run anchors the fit where the ring makes 3.2 GHz, and
   that vc is the lock point.
3. Beside the anchor run, a charge-balance run gives the static phase offset
   of the phase detector and pump. The pfd, cp, bias and lpf are on
   transistors with C1 forced to the lock point. The reference reaches the
   detector through the settling run's input stage, and the feedback edge
   through the fitted ring's own stage, with the ring held at exactly
   100 MHz of feedback.
   The reference source lies 0, 25 and 50 ps behind the feedback source for
   three cycles each, and the last cycle of each is measured. The pump's net
   charge over a whole reference period, interpolated to zero against the
   phase error, gives the offset (``charge_balance_offset_ps``).

Then two branches run side by side as child processes, each in its own
folder with one ngspice thread, and ``cpu_s`` counts both and every ngspice
run below them.

4. The settling branch gives the fitted ring its vl reference from a short
   run of the regulator with the fitted ring as its load, so that it makes
   3.2 GHz where the transistor ring does. The settling run has the phase
   detector, pump, filter and regulator on transistors, and the ring and
   dividers in ``benches/behavioural/ring_divider_fit.sp`` with the fitted
   values. It starts at the fitted 3.2 GHz point with the reference 50 ps
   behind the feedback edge and runs four R1·C1 at the corner. It prints
   ``lock_error_ps``, the largest distance of the last 20 phase errors from
   the settled value, which a fit of the tail gives, and the settled error.
   The branch then makes the block runs that the model's step response
   needs.
5. The transistor branch starts in lock at the lock point, without the
   settling run. An open-loop run of the transistor ring at the lock point's
   vc gives the preset's frequency error, and vc is trimmed by it. The whole
   deck starts from that run's last state, with vc and C1 at the lock point.
   The ring's gate charge holds vc and ffx up to 2 mV off their averages at
   any instant, so vc and ffx keep the open run's offsets at that instant,
   as does vc in every open-loop run that starts from an earlier one. A run
   of the whole transistor loop from that state with no reference edge
   predicts the first feedback edge and times the ring over whole prescaler
   periods. The dividers and the filter load the ring a little differently
   from the open-loop runs, so vc is trimmed again by that run's frequency
   error and the predicted edge is moved by the same fraction.
6. Ten reference cycles of the whole transistor loop start from that state,
   with the reference at the charge-balance offset. The first five are in
   lock and give the spur (with a cubic trend removed) and, with the rest,
   the power. The spur's record runs from 0.6 of a period before the first
   reference edge to half a period before the step, so it holds five whole
   periods of clkout's edges and both its ends lie clear of the pump's
   pulses. Over the same record the bench fits the tone-free frequency
   1.4 f_ref together with f_ref and prints it as ``spur_floor_dbc``. Over
   five periods that tone holds seven whole cycles and is orthogonal to the
   reference's, so it reads what the run's time step and truncation leave in
   the edges, and a spur close to it is not resolved. At the sixth the reference steps 50 ps early. Every feedback
   period must hold 32 ring cycles (``count_errors``), the pump charge in
   each cycle after the step must have the sign that reduces the error
   (``sign_errors``), and the model's response to the same step is compared
   cycle by cycle (``agree_pct``). The measured response is the phase error
   after the step less the line that the five locked cycles were on, carried
   forward, so a residual drift of the preset is not read as part of the
   response. The spur is not given where the five cycles in lock move more
   than 5 ps from the charge-balance offset they started at.

When both branches have ended, the bench prints the charge-balance offset
beside the settling run's settled error and their difference
(``offset_from_settled_ps``), and the lock point's vc beside the settled vc.
A branch that fails makes the bench fail with its reason, and none of its
figures is printed.

A run that stops on its time step is repeated once with gear integration,
and once the whole deck has needed gear, its later runs start with gear. The
reference's inverter nodes carry 2 fF and 1 fF of wire, and the transistor
runs take trap with xmu = 0.45, without which trap stopped on those nodes at
ff (Design failures, "Transistor cycles stopped at ff").
``make loop-long`` runs the shared stages at tt, the settling run, and then
60 reference cycles of the whole transistor loop from the settled state after
a 50 ps step, all in series.

Long transistor settle
~~~~~~~~~~~~~~~~~~~~~~

``make loop-long`` was run once, on commit 4477bc9 at tt, and used 6506 s of
CPU. After the 50 ps step (48.3 ps from the fitted run's settled error) the
phase error of the whole transistor loop rose to 62.5 ps from settled seven
cycles after the step, then fell by about 1 ps a cycle, to 14.1 ps 60 cycles
after it (600 ns). It did not come within 5 ps in that time, and its tail had not
settled, so the lock figure fitted to it reads 78 ps. The run was not
lengthened, because a microsecond more would take about three hours of CPU.

Noise bench
-----------

ngspice has no periodic noise analysis and its devices are silent in
transient, so ``benches/noise.py`` estimates random jitter from simulated
device noise and the ring's impulse sensitivity, and labels ``rj_ps`` as an
estimate. It works at N = 32 in the band nearest 3.2 GHz at vmid, with the
loop's mismatch seed on every device. Every device carries BSIM-CMG's default
flicker and thermal parameters, because the kit's noise section is empty, and
the bench says so beside the figure.

The ring's ISF comes from two transients of the ring deck at 80 points a
cycle, one without kicks and one with 36 kicks of 2 fC. The kicks go in turn
into the three stage nodes, three cycles and a 36th of a cycle apart, and
four more go into the supply node vr. Each kick's phase step is the change in
the mean edge shift between the quiet windows either side of it, and dividing
by the charge gives the ISF in rad/C. The node voltages at eight points of one
steady cycle of the unkicked run are the bias points. At each of them a noise
deck holds the stage nodes and vr with sources, and ``.noise`` of each
source's current gives every generator's noise current into that node, with
its white and flicker parts apart. Each stage node then contributes
(<Γ² S_w> + <Γ √S_f>²) / (2π f)². A stage PMOS draws its noise from vr, so its
ISF is reduced by 2π K_I, where K_I is K_VCO over the tuning device's
transconductance into vr. The four kicks into vr agree with that term within
4%.

The current into vr also carries the ring's supply sources, the bias block
and the regulator, each moved by K_I. R1, R_HF and the filter's other devices
are read as noise currents into vc and ffx with both nodes held, and go
through the loop model's filter network, K_VCO, and K_VL through the
regulator. The centring block's current into C_T moves the ring through K_vt.
These sources on the ring's side are shaped by \|1 − H\|². The pump's noise
current with both switches on is gated by its on-time, from a PFD run with
edges in phase (the white part by the duty, the flicker part by its square),
and referred to the reference over I_CP. The reference driver's edge jitter
is its output noise at the trip point over the edge's slew, sampled once a
period. Both input-side sources go through \|N H\|². The output's phase noise
is integrated from 10 kHz to 50 MHz at 3.2 GHz, and each source's share is its
part of the variance. The loop's parameters come from the bench's own short
runs: I_CP from the pump's pulse deck, K_VCO from three vc runs, K_VL from
vr's current gains from ffx and vc, and f_HF and f_LDO from an AC run. The
bench runs three ngspice processes at a time and writes the output's phase
noise by source, in dBc/Hz, to ``phase_noise.csv`` in its working folder.

The approximations are these. K_VL is K_VCO times the ratio of vr's current
gains from ffx (at 3 MHz) and from vc, 4.09 GHz/V at ss against the model
bench's 4.42 (CI run of commit 0b0e66a), and the bias pole is left out. R_HF's far end is taken as an AC
ground at vl0. The pump's held gate stays at its idle value during the noise
run. The dividers' and the output buffer's own edge jitter are not counted.

Output buffer and duty bench
----------------------------

``obuf`` restores the ring's swing through a coupling capacitor into a
self-biased inverter, then tapers to the clock-tree driver, gated by oe. The
self-bias holds the first stage's input at the mean of its output rather than
at its trip point, so part of that stage's offset stays in the duty. That
stage is therefore sixteen single-fin devices a side, about 5 mV of offset
for each type, and the second stage is eight units a side. The taper and the
driver have eight units each and about twice the earlier drive, so clkout
reaches both rails at 0.665 V, and the driver's 1.4:1 ratio of PMOS to NMOS
fins centres the duty at every corner. The feedback resistor is 30 kohm, so
the coupling node settles in about 0.8 ns, and the high-pass corner stays far
below 1.6 GHz.

The duty bench ``benches/duty.py`` runs the regulator, bias block, ring and
output buffer in open loop. vc sits at vmid from the filter's own buffer with
hold high, oe is high, and clkout drives the PHY clock-tree root (0.3 pF,
25 ohm, 0.7 pF). Short runs of bands 0 and 12 give a line through the ring's
periods, and the band that this line puts nearest 3.2 GHz is run with its
neighbour, the nearer of the two being kept. A pilot run on nominal devices,
kicked by holding the first stage low at the operating point, gives the mean
voltage across the buffer's coupling capacitor after 4 ns and each bank
node's swing against its stage node. Every later run starts from the same
kick, with rin set so that the coupling capacitor holds that mean and each
bank node displaced with its stage node by that ratio, so neither the
coupling nor the 10 ns bank pull-ups need to settle. The nominal devices and
the twenty named seeds duty00 to duty19, with offsets on every device of the
deck, run in three sessions side by side at a 4 ps step. A 5.6 ps step moved
the duty by up to 0.2 points from window to window, against 0.04 points at
4 ps. The duty is measured at clkout's mid-swing over whole cycles from 3 ns
on, with both edges interpolated, and each record holds six whole cycles of
a ring a fifth slow. The nominal run goes on 4 ns longer, and its last window
must agree with its first within 0.1 points, or the bench fails. The bench
prints ``duty_pct``, the seed farthest from 50% with its sign, beside the
nominal, the spread (1 sigma), the lowest and highest seeds, the band,
clkout's frequency and levels, the buffer's power and ``cpu_s``.

Every seed runs in the nominal run's band, so each seed's clock lies wherever
its own offsets put the ring (2.67 to 3.58 GHz at tt). With the offsets on one
part at a time over the twenty seeds at tt, the regulator, bias block and ring
together spread the duty by 0.46 points (1 sigma) and the buffer by 0.22
(development runs of commit d7a2b3e, lost before it landed).

Development loop
----------------

``benches/behavioural/`` holds a loop with every block behavioural and
``swap.py``, which closes it at tt with any of pfd, cp, lpf and ldo on
transistors. The loop was closed this way with the phase detector, then the
pump, then the filter on transistors, each settling to under 1 ps of spread
over the last 20 cycles of a 1.2 us run. With the regulator on transistors
too, trap integration stopped with a time step too small, and a gear run
settled only to a 12 ps spread in 1.2 us, because the behavioural ring was
preset for vl = 0.550 V while that regulator gave 0.547 V, a 0.27% frequency
error. The loop bench fits its ring from its own open-loop runs for this
reason.

Logic bench
-----------

``make logic`` runs every case of ``tb/tomrel_tb.sv`` in Verilator and in Icarus
on three parameter sets of the real-number models, tt, ss and ff, then the
reset test in Icarus. It prints failures, cases, parameter_sets,
reset_unknowns and cpu_s, and each case's checks and CPU seconds as it goes.

Each set (``rtl/models/params_tt.json``, ``params_ss.json``, ``params_ff.json``) is
the ``model_params.json`` of a recorded model-bench run, and its ``source`` field
names that run. To make a set from a run and render the three sets into
``rtl/models/tomrel_params.svh``, run:

::

   python3 rtl/models/write_params.py from-run RUN/model_params.json rtl/models/params_tt.json --run "COMMAND on commit HASH"
   python3 rtl/models/write_params.py include

A testbench run picks its set with ``+params=tt``, ``ss`` or ``ff``. The writer and
the bench refuse a set with a missing or garbled figure, a centring path whose
flags do not lie between the ends of vt's range and vt0, and an include that
does not match the sets.

The committed sets come from the model-bench runs of commit d191cf0 at tt,
ss and ff, the first with the seven-bit bank, as each ``source`` says, and hold
128 bands. On them the logic bench gave 0 failures over 29 cases in both
simulators on all three sets and no unknowns after reset (CI run of commit
ac01014, 238 s of CPU).

The ring model scales every band by the reference band's measured frequency at
the die temperature (``ring_temp_hz``, linear between −40, 25 and 105 °C) over
its frequency at the corner's own temperature, and by 1 + K_vt/f · (vt − vt0),
with K_vt/f taken in the reference band.

.. list-table::
   :header-rows: 1

   * - Case
     - What it does
     - Passes when
   * - ramp_cold_hot, ramp_hot_cold
     - locks at N = 28 with the die at −40 °C (105 °C), then ramps it to 105 °C (−40 °C)
     - lock held without lol, range flag never raised, vt moved against the drift
   * - range_low, range_high
     - locks at N = 24, then forces vt 10 mV past the low (high) flag and trims the ring by the opposite share, so the loop stays locked
     - lol within 50 ns and no slip before it, track low and vt back at vt0; range_low searches again under auto-relock and locks in a slower band, range_high stops in the lost state
   * - end_out_1pct, end_out_slow
     - trims the ring so that band 0 falls 1% short of 3.2 GHz (band 63 runs 1% over 1.6 GHz) where the pump's 5 mV of headroom past the window edge ends
     - cal_fail after one lock attempt on the end band, oe never high
   * - drift_1pct, drift_3pct
     - locks at N = 32 and waits out the early-loss window, drifts the ring to 0.5% inside the window edge, then steps it 1% (3%) beyond what the pump reaches with vt where it stands
     - still locked at the edge, then lol within 2 us and the lost state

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
it with vc outside the window. That case stands in ``signoff/pending``. The
drift cases also count vt's share at the moment of the step, since the
centring path has by then moved the ring, and they wait until the lock is
older than the early-loss window, because at ss N = 32 once needed band 0 and an
early loss there ends in cal_fail rather than the lost state.

end_in_3pct on the ff set, a listed miss on the sets of commit 511f4e1 at
-53.7 ps in Icarus and -50.7 ps in Verilator, passed on the sets of commit
0eeae41 at -47.8 and -45.1 ps against 50 ps, close to its limit, and passes on
the sets from the CI run of commit 0b0e66a and on the seven-bit sets of commit d191cf0.

