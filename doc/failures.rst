Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix. Unless a section names a CI run, its figures come from development
decks of the block at the corner named, run outside CI on the block as it
stood before the fix.

TSPC prescaler would not simulate
---------------------------------

The first prescaler was two TSPC divide-by-2 stages. At tt its operating point
failed, with every node NaN, whenever ck sat at 0 V or mid-rail, and at ff the
transient diverged to tens of volts. The dynamic nodes are held only by
leakage, so Newton had nothing to solve for, and the default charge tolerance
(1e-14 C) is larger than the charge on those nodes. The prescaler was rebuilt
from two static transmission-gate master-slave toggles, which need no
simulator options and divide correctly far above the ring's fastest band.

PFD operating point undefined
-----------------------------

The loop deck's operating point failed with NaN on the PFD's nodes. Each
flip-flop's set node is dynamic while the flip-flop is armed, so it has no DC
value. The benches start those nodes precharged with ``.ic``, which is their
state between edges.

Trap ringing on the reference input
-----------------------------------

Runs with a 20 ps maximum step stopped with "timestep too small" on the
reference node, where 100 ohm drives a few femtofarads. ngspice's default
charge tolerance is larger than the charge on such nodes, so trap's error
control does not act on them. The benches set ``chgtol=1e-18`` and a maximum
step of 5 ps.

Pump current low at the slow corner
-----------------------------------

The first pump biased its P cascode gate from a two-fin diode, which left the
P mirrors in triode with 56 mV across them. The pump gave 13.9 uA at tt and
11.2 uA at ss against 16 uA. The diode was cut to one fin, the mirrors run at
about 1 uA a fin, and the P output has 17 fins.

PFD reset pulse too short, then load dependent
----------------------------------------------

Without a delay the reset pulse was 38 ps at tt and 28 ps at ff, under the
40 ps the pump needs to avoid a dead zone. A long-L inverter in the reset path
brought it to 43 to 77 ps over the corners. That pulse then grew from 77 to
104 ps at ss when the wire load doubled, so every PFD device was doubled in
fins, which brings it to 93 ps.

Output duty set by single devices
---------------------------------

The first output buffer spread its duty cycle over 44.8 to 52.3% across 20
mismatch seeds at tt, because one device per stage set the switching
threshold. The restorer and the stages after it are now built from two to
four parallel devices, as a wide device's fingers would be, so their offsets
average. It also ran 1.6% low at ss because its output edges were slow, which a
larger driver with a 1.2:1 ratio fixed.

Output duty off centre at the slow corner
-----------------------------------------

With four-instance restorer stages and single-device taper stages, the nominal
duty was 49.05% at ss, where clkout reached only 0.652 V of 0.665 V, against
49.93% at tt and 50.51% at ff, and a review's twenty seeds spread it over 45.9
to 50.6% at ss. The restorer's self-bias holds rin's mean at r1's mean, not at
r1's trip point, so part of r1's trip offset stays in the duty, and each
single taper device moved its own edge. r1 is now sixteen single-fin instances
of each type, r2 and every taper and driver stage eight, the taper and driver
have twice the drive, so clkout reaches both rails at 0.665 V, and the
driver's P:N ratio of 1.4:1 centres the duty at every corner. The feedback
resistor was cut from 100 to 30 kohm, so rin settles with a time constant of
about 0.8 ns instead of 2 ns after the ring starts, which keeps each seed's
run short. The nominal duty is 50.00, 50.32 and 49.72% at tt, ss and ff, and
the twenty seeds spread it by 0.47, 0.50 and 0.47 points at 1 sigma (duty
bench, development runs of commit d7a2b3e, lost before it landed). The buffer takes 2.00 mW at tt
against 1.75 mW before.

Duty bench start from a forced restorer input
---------------------------------------------

The duty bench starts its short runs with rin set by ``.ic`` so that the
coupling capacitor holds its settled voltage. With rin alone, the operating
point of seed duty18 at tt came out with nodes at 1e16 V and the first time
step failed on r1. r1 is now set high with rin, as it is when the kick holds
the ring low, and every seed starts.

Duty bench windows, time step and bank nodes
--------------------------------------------

The first duty runs measured eight cycles of the nominal band's period, which
held only six rising edges for seed duty02, whose ring ran 18% slow at tt.
Every window is now long enough for the whole cycles of a ring a fifth slow.
With a 5.6 ps step, trap moved the nominal duty by up to 0.2 points from one
seven-cycle window to the next, while 2.8 ps and 1 ps runs stayed within 0.015
points, so the runs take 4 ps (0.04 points). The kick also displaced the bank
nodes, which then drifted with their 10 ns pull-up, and with the step's error
the duty of a short run lay 0.125 points off a run settled for 10 ns. The bank
nodes now start displaced with their stage nodes by the ratio of their swings,
and the nominal run's first and last windows agree within 0.012 points (duty
bench, development runs of commit d7a2b3e, lost before it landed).

Regulator drop offsets a behavioural loop
-----------------------------------------

In the behavioural loop the regulator's 2 mV drop at 2 mA moved the ring by
0.18%, and the phase step grew to 136 ps before it settled. This is the
preset error that the transistor loop bench avoids by presetting vc from
open-loop runs of its own netlist and seed.

Regulator reference collapsed under mismatch
--------------------------------------------

With the loop's mismatch seed, vl0 settled at 0.29 V instead of 0.55 V and the
ring ran at 0.44 GHz in band 32. vl0 was a copy of ibias through an NMOS and a
PMOS mirror into R_L0, and offsets of 26 and 30 mV on the two copies cut the
current almost in half. vl0 and vmid are now resistor dividers of the supply,
which no threshold offset moves.

Pump up and down currents apart under mismatch
----------------------------------------------

With the cp bench's seed the up and down currents differed by 67 to 100%,
because each of the four mirror devices that set the ratio moved it by 21 to
45% on its own. Those four are now six parallel 16-fin instances each, run in
weak inversion behind 0.12 V of source degeneration, which gives 2.7 to 5.0%
with the same seed. Weak inversion first left the mirrors in triode, so the
cascodes' offsets took over, and the cascodes were widened threefold.

K_VCO spread over corners
-------------------------

A bare tuning PMOS gave K_VCO/f of 0.40 /V at ff and 1.66 /V at ss, because
vl - vc lies below the pmos_lvt threshold. A 600 ohm source resistor on a wide
device brings it to 0.82 to 0.92 /V without mismatch.

Weak feed-forward cancellation
------------------------------

The first ring cancelled only 6.5 dB, because the fixed source's drain
conductance let vl ripple through to the ring current. The ring was widened to
run lower, and both current sources got source resistors, which gave 12 to
13 dB in the oscillator's own test and 12.2 dB in the ff bench at tt.

Bank nodes below ground
-----------------------

The nodes between the bank capacitors and their off switches floated, swung to
-0.2 V with the ring, and turned the off switches on, so the frequency drifted.
Each node now has a pull-up to vdd scaled to its capacitor.

Operating point at ff
---------------------

At ff and -40 C the operating point of the whole loop, and of the ring bench's
divider run, failed with NaN on every node. The benches add a 1 Gohm shunt on
every node (``rshunt``), which draws under a nanoampere and lets source
stepping converge.

Loop run longer than planned
----------------------------

The closed-loop run of the transistor loop took 34 to 46 minutes of wall time
for 520 ns, about 104,000 time points at the 5 ps maximum step on 300
devices, or about 65 us a device and time point with the three corners running
side by side, against the 25 us planned. In runs without ``chgtol=1e-18``, ngspice
aborted with a time step too small at 6.25 and 8 ps maximum steps, so the bench
keeps 5 ps and the tighter tolerance. A 1 us
run took over 90 minutes at tt and was stopped by the bench's time limit. The
run now stops 500 ns after the phase step, which the behavioural loop showed is
enough to settle within 5 ps, and the two-run fallback for slow corners is not
built yet.

Transistor loop not settled at the end of its run
-------------------------------------------------

In the first complete loop runs (CI run of commit d7f996e) the phase error
still spanned 26.8 ps at tt and 22.4 ps at ss over the last 20 cycles, 500 ns
after the step, against 5 ps. The ring was still drifting when the loop
started, so the preset was 0.18% off at tt and 0.09% at ss against the 0.03%
that the architecture's loop bench asks, and the error first grew to 60 to 80 ps before the loop pulled
it in at about 1.3 ps a cycle. An open-loop run drifted 0.4% over its first
30 ns, most likely as the fixed-source bias, bypassed to vl by 10 pF, settles
after the start kick. Not fixed yet: the next steps are a faster-settling
bias node, or a preset taken where the loop starts, and a run long enough for
the tail.

Loop bench stopped on its own power window
------------------------------------------

The first complete tt loop run ended with an error in its own measurement,
because ngspice stopped a few femtoseconds short of the requested stop time
and the power window ended at the stop time. The window now ends at the last
time point. The tt figures of that run were computed afterwards from its saved
waveforms with the corrected code.

Hold glitch reset the phase detector
------------------------------------

In the first runs of the logic bench (development runs, before commit
d382921), the case that switches ff_en back on while locked lost lock in
Icarus but not in Verilator. hold, en and oe were decoded from the
sequencer's state, and the change from the feed-forward check state (8) to
the locked state (7) flips all four state bits. Icarus evaluated the decode
through an intermediate value, so hold pulsed high for zero time. The
phase detector model clears both flip-flops on a rising hold, so one
feedback edge was lost and the loop slipped a cycle, which the loss-of-lock
detector then flagged. A decode of several flip-flops can glitch in silicon
in the same way. hold, en and oe are now registered, and divrstb is delayed
by one cycle with them, so the divider is still released on the same
reference edge that releases hold.

Feedback counter model rose early after its release
---------------------------------------------------

A check added to the logic bench, that the first fbclk edge after the divider
restarts with hold released lands within 2 ns of its reference edge, failed at
N = 32 (3.5 ns early) while N = 16 to 28 passed (development runs after commit
f695c24). The counter model is preloaded so that its first terminal count
falls N ring cycles after the release, but its output was decoded from the
count alone, and for M of 6 or more the preload lies in the high half of the
count, so fbclk rose on the first counting edge. The loop still locked,
because 3.5 ns is inside the half period that the loss-of-lock detector
allows. The output now stays low until the first terminal count, and every
ratio starts within 0.4 ns.

Phase margin short with the feed-forward path on
------------------------------------------------

The model bench (commit cd9afd2, every ratio) gives a phase margin of 52.1° at
tt, 51.9° at ss and 46.2° at ff against 55°, while the same loops with ff_en
low have 70 to 71° at tt and ss and 57 to 66° at ff. The ring's frequency
follows vl more than vc. Just after a fast step of vl its gain is 3.9 GHz/V at
tt against 2.67 GHz/V from vc, and it rises to 8.6 GHz/V with a time constant
of 72 ns (2.2 MHz, next to the 1.6 MHz crossover) as the fixed source's gate
bias moves against vl. The feed-forward path assumes the ring sees vl − vc
alone, so near the crossover it drives the ring with 1.5 to 3 times the tuning
device's share. Not fixed: the fixed source's current must stop following vl,
both through its own drain and through the bias mirror that sets its gate. A
first model run moved vl by a DC current into ffx and read 8.6 GHz/V as the
whole vl gain, which gave 47.7° at tt; the bench now follows the gain after a
fast step and fits the bias pole.

In the CI run of 66a785d the margin was still 52.8° at ss (N = 32) against
55.6° at tt and 55.4° at ff. The loop model on that run's block figures gave
the margin against each element of the filter: a smaller R_HF gained the most,
because it moves f_HF, and with it the feed-forward path's lag, away from the
1.5 MHz crossover. A C1 20 to 30% larger gained about as much at tt and ff but
lengthened the lock past 3 us at ss, and a pump current 10% lower gained 1.3°
at ss and cut the bandwidth at ff further. R_HF went from 13.9 to 10.4 kohm,
which puts f_HF at 18.7 MHz at tt and 14.8 MHz at ss (ff bench) against the
plan's 14.3 MHz. The model bench then gave 57.1° at ss, and the ff bench a
cancellation of 13.3 dB at tt and 9.7 dB at ss, up from 12.7 and 9.1 dB, still
peaking at 100 MHz at tt (development runs of both benches on the change).
The fixed source's current still follows vl.

Slow side of the window at ff
-----------------------------

At ff (-40 °C) the band nearest 3.2 GHz runs 7% faster at vc = 0.26 V than at
vmid (0.336 V) but only 1.6% slower at 0.39 V, because vl − vc leaves the
tuning device below threshold there. Half a band step does not fit on the
slow side, so the model bench (commit cd9afd2) gives a search margin of 0.65%
against 2%, and the loops that lock near the slow edge see K_VCO fall to
1.2 GHz/V, with a bandwidth of 1.29 MHz and a lock time of 3.38 µs at N = 32.
Not fixed: vmid, or the tuning device's bias, must centre the ring's range in
the window at ff.

Pump current apart with the loop's seed
---------------------------------------

With the loop's own mismatch draw (the regulator's master diode included), the
pump sources 15.1 uA and sinks 17.5 uA at tt, 14.1 and 14.2 uA at ss, and
14.5 and 22.9 uA at ff, at vmid (model bench, commit cd9afd2). The cp bench's
seed gives 2.7 to 5.0%. The model uses the mean for the loop gain and each
current for the static offset. Not fixed.

Lock lost on a temperature ramp
-------------------------------

In the band nearest 3.2 GHz the ring speeds up 53% (tt), 56% (ss) and 50% (ff)
from -40 to 105 °C at vmid, against a control window worth about 12%. In the
model bench (commit cd9afd2, die ramped over 1 ms) a loop calibrated at
-40 °C leaves the window after 12 to 16 °C of heating at tt, 16 to 20 °C at ss
and 2 to 9 °C at ff. One calibrated at 105 °C leaves it after 20 to 24 °C of
cooling at tt, 13 to 20 °C at ss and 24 to 25 °C at ff. vc then runs to a
rail, so ramp_margin_mv reads -310 mV at tt, -275 mV at ss and -345 mV at ff.
At the crossings the band search itself runs out of bank: at ss and -40 °C
band 0 does not reach 2.8 and 3.2 GHz, and at ff and 105 °C band 63 does not
come down to 1.6 and 2.0 GHz. Not fixed: the ring needs a
temperature-compensated fixed current.

Pump match set by four mirror groups
------------------------------------

The first pump set its up to down ratio with four mirror groups of six
instances. Under the pump bench's seed it gave 2.7, 5.0 and 3.3% at tt, ss and
ff (commit c41a433), but over 20 further seeds at tt the mean was 7.7% and the
worst 22%, because each group keeps about 8 mV of offset against 0.15 V of
degeneration. Splitting every group into 48 instances only brought the mean to
5.2% (development deck), since the cascodes and the single reference devices
then dominate. The sink now copies the source: between pulses the source's
current runs into the sink, which is diode-connected onto a held gate, so the
offsets of both sides cancel.

Pump copy disturbed by single pulses
------------------------------------

In the first copying pump the idle side of a single pulse drove the copy
node to a rail. The mirrors' gate-drain capacitance then dragged vbp by 12 mV
and vcp by 60 mV, and the held gate moved by up to 10 mV (development deck,
tt). A follower now holds the copy node at the
held gate during pulses. Its first version had an NMOS input pair, whose tail
starved with gn at 0.27 V at ss, so it has a PMOS pair. A version whose
amplifier set the copy node to vc was also tried and dropped, because its
NMOS input starved at the bottom of the window at ss.

Trap ringing in the pump current
--------------------------------

The pump bench's current through its ideal vc source swung by 0.23 uA with a
period of 0.2 ns under trap integration, which biased the averages over the
end of each pulse (development deck, tt). The bench integrates with gear.

vmid buffer offset with split devices
-------------------------------------

With its pair in twelve instances a side and its mirror in six, the vmid
buffer still had 14.5 mV rms of offset over the hold bench's 20 seeds at ss
(development deck), because the mirror in weak inversion weighs as much as
the pair. The pair now has 24 instances a side and the mirror twelve, over
source resistors. The resistors made the offset follow the tail current
through the unequal drain voltages of a 20 nm pair, so the pair is 40 nm long.
The resistors also raised the output resistance to 300 ohm at ss, and the tail
went from 500 to 600 uA, which gives 265 ohm.

Hold bench too slow with the reference running
----------------------------------------------

A hold bench run of 6 us with the reference running throughout took 44,000
time points and 225 s, about 2.5 hours a corner for 20 seeds (development
deck, ss). The reference now runs for the first 20 cycles after hold is
asserted, which show the phase detector held in reset, and a run takes about
20 s.

Hold bench operating point at ff
--------------------------------

At ff the steady-state run of seed hold07 stopped with "timestep too small" at
its operating point, on node ibias (hold bench, ff, commit aaeb530). The bench
now shunts every node by 1 Gohm, as the loop bench does at ff, which draws
under a nanoampere.

Regulator bandwidth spread over corners
---------------------------------------

An AC run of the ff bench's deck (CI of c41a433, its seed, the ring still)
gave f_LDO of 1.0, 0.58 and 1.74 GHz at tt, ss and ff, because the pair's gm
followed ibias/T while Cm followed the capacitor spread. The pair's tail now
copies a beta multiplier, so gm is set by a resistor and f_LDO follows 1/RC
like f_HF. The ff bench now measures f_LDO with the oscillating ring as load:
678, 501 and 903 MHz at tt, ss and ff (ff bench, commit 78c939d). The spread
of 1.80 is close to that of 1/RC alone (1.66), so the ±30% window leaves
only a few percent at ss and ff.

Regulator offset from unequal drains
------------------------------------

The output follower held the error amplifier's output 0.18 V above the load
diode, so the pair worked at unequal drain voltages and vl sat 30 mV above
vl0 with the ff seed (development deck at tt). The load's gate now comes from a
replica of the follower on the diode side, which leaves 2 mV of offset without
mismatch and 20 mV with the ff seed, from the six-instance pair and load.

Fixed ring source out of saturation
-----------------------------------

With vl at 0.583 V the fixed source kept only 90 to 160 mV across its drain
after a 0.16 V drop on its source resistor, and its drain conductance carried
vl ripple into the ring current (0.32 mS against 1.23 mS of tuning
transconductance, development deck at tt), which held the cancellation near
12 dB at tt. The source resistor now drops 80 mV and the device is twice the
minimum length. A deck of the ring alone with vl and vc moved together still
shows 0.32 mS through the fixed source, a third of it because its gate lags
vl through its own gate-drain capacitance, so the ring alone cancels 9.7 dB
with an ideal feed-forward path. The ff bench reaches 12.96, 8.66 and
16.63 dB at tt, ss and ff (commit 78c939d), because the regulator's gain
just below one offsets part of this path. A cascode on the
fixed source would cut it further, but leaves 0.23 V or less for three
devices at ss.

Ring bench stopped on a repeated time point
-------------------------------------------

The ring bench at ss (commit 78c939d) stopped in its divider run for ratio
code 0, because ngspice wrote one time point twice and the edge finder
refuses a time scale that is not strictly increasing. The figures of that
run, computed again from its saved waveforms with the repeated point dropped,
meet every ring row. The bench must drop repeated time points before it looks
for edges.

Divider run aborted at its stop time
------------------------------------

At tt and ff (ring bench, commit 78c939d) the divider run for ratio code 0
aborted with a time step too small exactly at its stop time, on a band
source's branch, after every edge it needed had been written. The same deck
with its stop time moved by 0.03% ran through at tt and counted every ratio
correctly at tt and ff. The ring bench must not end a run on a point that
ngspice cannot reach, for example by stopping a few steps past the last edge
it uses.

Divider release asynchronous to the ring
----------------------------------------

The static prescaler had no reset, and divrstb, released on a reference edge,
went straight to the counter's load. Each release started the loop with a
phase error anywhere within four ring periods, and a release inside the
counter's setup window could load some bits and count others. At ff in the CI
run of d7f996e the first feedback edge came 622 ps from its prediction, two
ring periods. The prescaler is now the TSPC divider with a reset. Two static
flops retime divrstb to ck, the second on the falling edge, and hold the TSPC
Johnson pair at 00 while it is low, which stops ck4 low. The counter takes its
release through a flop on ck4 that divrstb clears, so the first ck4 edge after
the release loads the ratio into every bit, and the terminal count is masked
while the counter loads. The first fbclk edge then comes N - 2 ring cycles
after the ring edge that first samples divrstb high. The ring bench checks this
at twenty release phases (ring bench at tt, ss and ff on the commit that made
the change).

TSPC prescaler with its dynamic nodes initialised
-------------------------------------------------

With ck held low at the operating point, the outputs of both TSPC stages
(q1, q2) and the nodes between their evaluate devices (mid1, mid2) have no DC
path. The benches set them to 0 V with ``.ic``, the state that the reset
leaves, together with the two retiming flops (sample, armed). The divider then
simulates with the ring bench's options at every corner.

Ring bench over its CPU budget
------------------------------

The ring bench took 531 s of CPU at tt on commit c41a433, over its 8 minutes,
because all 192 band runs used a 4 ps step. A 13 ps cap with ``chgtol=1e-18``
on the band runs gave frequencies within 0.05% of the 4 ps runs at tt
(development deck), but at ff every band run with a step over 7.5 ps stopped
with a time step too small at ibias (ring bench at ff on commit 62e3a4e). The
band runs now take up to 7 ps, and a run that still stops early is repeated at
4 ps. The same tolerance more than doubled the time points of
the divider run, and a 6.1 ps step without it stopped that run with a time
step too small at the regulator's ff_en inverter (development deck at tt), so
the divider runs take 5 ps without it. Each release case now runs in one
transient with the others, and the band runs measure over three cycles instead
of five.

At 5 ps the release run at tt then stopped with a time step too small at
39.02 ns, where the reset fall and the ratio code change met a ring edge
(ring bench at tt on commit 1860271). The code now changes 1.5 ring periods
into each reset, and a divider run that stops early is repeated at 4 ps, which
costs about 5 minutes more. At ff the release run stopped at 5 ps (3.8 ns, at
the regulator's ff_en inverter) and again at 4 ps (5.2 ns, at ibias) on
commit c38c9a4, so the repeat now also sets ``chgtol=1e-18``.

Settling run stalled at the reference input
-------------------------------------------

The first settling runs with the fitted ring (development decks at tt, before
commit 89144a3) stopped with a time step too small, reported at the reference
driver's input, whenever the maximum step was above 20 ps. The fitted ring
drove fbclk from an ideal source whose edge carries no breakpoint, and the
step could not be cut to cross it. A source with a soft edge now drives fbclk
through 100 ohm and an inverter pair, as the reference is driven, and the run
uses a tighter truncation tolerance (trtol = 1), which lets it step 100 ps
between edges. The phase errors of 20 cycles agreed within 0.01 ps with a run
at a 20 ps maximum step.

Fitted ring off frequency by the node shunt
-------------------------------------------

A version of the fitted ring that integrated the whole divided phase on a
1 pF node (development deck at tt) ran 0.26% fast, because the simulator's
1 Gohm shunt on that node drew a current comparable to the integrator's. The
ring now integrates the phase's deviation from the nominal frequency on a
1 uF node, where the shunt moves the frequency by well under 1 Hz.

Transistor cycles off the settled state
---------------------------------------

The first runs of the ten transistor cycles (development runs of the loop
bench at tt and ss before commit b86ae98) started 22 ps and then 7.5 ps
from the predicted first feedback edge and drifted up to 145 ps. The
open-loop fit runs had no output buffer on the ring, which ran 0.18% faster
without that load, and the prediction came from an open-loop deck whose
regulator and high-pass states differed from the closed loop's start. The fit
runs now carry the output buffer and its clock-tree load and force vc on the
filter's C1 node, and the first edge is predicted by the whole transistor
deck from the transistor run's own start, which put it within 0.01 ps at tt.

Agreement swamped by a small step
---------------------------------

With a 4 ps step over all ten transistor cycles (development run at tt,
commit b86ae98), the model and the transistor loop differed by 74%
of the step, because the transistor loop's own settled error lay 1.6 ps from
the fitted run's and a 0.008% preset error added about 0.2 ps a cycle. The
bench now takes five cycles in lock, which give the spur and the transistor
loop's own settled error, and then steps the reference by 50 ps.

Prediction run stopped at ff
----------------------------

In the CI run of commit 803cdbb the loop bench stopped at ff, because the run
of the whole transistor deck that predicts the first feedback edge, with no
reference edge yet, ended with a time step too small 0.26 ns after that edge.
The same deck ran through with gear integration and with a 2 ps maximum step
(development runs of that deck). A loop-bench run that stops on its time step
is now repeated once with gear.

Preset trimmed at another time step
-----------------------------------

The open-loop fit and preset runs stepped at 2 ps and the ten transistor
cycles at 5 ps. Trap integration runs the ring 0.028% slower at 5 ps than at
2 ps (preset deck of the CI run of commit 803cdbb at tt, rerun at both
steps), so the trimmed preset still left the transistor cycles drifting about
4 ps a cycle at tt, and the regulator's output in the fit runs sat 0.3 mV
above the settling run's at ff. That offset started the settling run at ff
about 0.05% off lock, and the slow integral path took the whole run to pull
it in (lock figure 5.36 ps in that CI run). The open-loop runs now take the
transistor cycles' 5 ps step, their vl and ring current are averaged over
whole ring periods by time rather than by sample, and a short run of the
regulator with the fitted ring gives the fitted ring its vl reference. The
lock figure at ff came to 3.08 ps (development run of the loop bench at ff).

Looser tolerances for the settling run
--------------------------------------

A charge tolerance of 1e-17 in place of 1e-18 cut the settling run's time by
a quarter on one deck (tt, 20 cycles) with the same edges within 0.01 ps, but
the settling runs of the loop bench at tt and ff with the same setting stopped
with a time step too small at the first feedback edge. Moving the first edge
7 ns later, a trap damping factor (xmu 0.3 to 0.45) and a trtol of 3 did not
make it hold, so the settling run keeps 1e-18.

Agreement read through the locked drift
---------------------------------------

model_agreement missed at tt (48.9%) and ff (132.8%) in the CI run of commit
803cdbb and the signoff sim of 7aaf028, because the step response was taken
against the last locked cycle while the locked cycles drifted by 4 ps a
cycle at tt and more at ff, and that drift went on under the response. The
step response is now the phase errors after the step less a line fitted to the
five locked cycles and carried forward. On the transistor cycles of the
development run at ff (drift 1.4 ps a cycle after the step-size fix above) this
reads 4.2% where the last-cycle baseline read 20.7%.

Release run stopped at ff
-------------------------

In the CI run of commit 803cdbb the ring bench's release run stopped at ff
with a time step too small at 3.58 ns, on a rising edge of ck, and its repeat
at 4 ps with chgtol=1e-18 took about 790 s. In development decks of that run,
the first two release cases stopped in the same way at 4 to 7 ps, also with
chgtol=1e-16 or 1e-17, with gear, and with looser reltol, vntol, abstol or
pivot settings. The node named was ibias, en or the regulator's ff_en
inverter output, and the step fell to 6e-24 s before ngspice gave up. At
3.5 ps with the default tolerance every case ran through (ring bench at ff on
commit a18807c), so the divider runs now take 3.5 ps at a fast or cold corner
and 5 ps, as before, at tt and ss, and keep the repeat with chgtol=1e-18 for a
run that still stops.

Whole deck's ring faster than the open-loop runs
------------------------------------------------

After the open-loop runs took the transistor cycles' step, the locked cycles
at ss still drifted by 5 ps a cycle (development run of the loop bench at ss
on commit 301bb77), so the spur there was not given. The whole deck's ring,
timed over whole prescaler periods in the prediction run, ran 0.047% faster
than the open-loop preset at the same vc, because the prescaler and counter
load the ring's ck output and the filter sits on vc in place of the copied
passives. The bench now trims vc a second time by the prediction run's own
ring frequency and moves the predicted first edge by the same fraction. In a
development run at ss with that trim the drift fell to 0.6 ps a cycle, the
first edge landed within 0.26 ps of its prediction and the spur was given.

Transistor cycles stopped at ff
-------------------------------

In the CI run of commit 66a785d at ff, the prediction run stopped with a time
step too small just before the first feedback edge and passed with gear, and
the ten transistor cycles then stopped the same way at 69 ns, after about 14
minutes, and were repeated with gear. A 20 fF capacitor on the reference
input, where ngspice reported the trouble, did not let the prediction run
through (development run of that deck). The transistor cycles now start with
gear whenever the prediction run has needed it, which saves the stopped trap
run, and the loop bench's time limit was raised to 120 minutes.

In the CI run of 12f290d the trap run of the ten cycles at ff stopped at
105.5 of 111 ns with ngspice naming the reference's inner node refmid, and
the whole deck was then started with gear at ff. The gear run took about an
hour, and the loop bench at ff with it, together with the planted faults
that follow the main run, took CI past its two hours. With 2 fF on the
reference input and 1 fF on refmid, standing for their wire, trap ran the
CI's ff deck through (development run, 2,092 s of CPU on a loaded machine).
The same deck with trap's damping option xmu = 0.45, with and without the
capacitors, was stopped at 95 ns, past nothing it had failed on. The fitted
divider in the settling run drives its feedback through the same inverter
pair and now carries the same capacitors.

With R_HF at 13.6 kohm the ff deck stopped again, now at 64.6 ns on the
reference input itself, with the capacitors in place (development run of
commit 5944e73). On that deck 1 kohm and 20 fF on the input with 5 fF on
refmid stopped at 10.5 ns, while xmu = 0.45 with either fixture ran past the
stop. The loop bench's transistor runs now take xmu = 0.45 with the 2 fF and
1 fF of wire. With xmu in every run of the loop bench, the fit runs at ss
settled the regulator 0.9 mV apart after the vc step, and the fitted ring's
parameters left the settling run's operating point unsolved with either
method (first whole CI attempt on commit 32aa8de, stopped), so the open-loop
and settling runs keep plain trap.

In the next whole run, on commit 07cde7d, the ff transistor deck found no
operating point at all, with trap or gear, although the prediction run had
solved from start values 0.24 mV apart. On that deck the operating point
solved with the node shunt at 100 Mohm or 10 Gohm, or with tighter absolute
tolerances, and failed at 1 Gohm with either integration method or with more
iterations or stepping. A run whose operating point fails is now repeated
with a 10 Gohm shunt before gear.

Settling run bound to its tight truncation tolerance
----------------------------------------------------

The settling run is a third of the loop bench's CPU (21 of 54 minutes at tt
in the CI run of 66a785d). In a 200 ns window of that run's deck at tt, 60%
of its time points sit in the 160 ps around each rising edge, at steps near
0.4 ps, 23% around the falling edges and 14% between edges at the 100 ps
cap. ngspice's own account of a 50 ns window (``rusage all``) gave 91% of the
time to loading the devices, four Newton iterations a point and 27% of the
points rejected. On the same deck, trtol of 3 or 7, a charge tolerance of
1e-17 or the default, gear, ``itl4=60``, looser abstol, vntol or gmin, and
breakpoints 0.3 ns either side of every feedback edge each stopped with a
time step too small at 2.9 to 93 ns; trtol of 2 ran 22% fewer points and a
200 ps cap 2 to 6% fewer (tt, ss and ff decks of that CI run, 300 ns).

The stop reproduces on four transistors: the fitted ring's soft-edged source
through 100 ohm into its inverter pair, alone with an ideal supply, stops
at the first edge with a 100 ps cap and the default tolerances. It runs
through with a 10 ps cap, with either device of the first inverter removed,
or with a diagnostic copy of the kit's model cards whose gate-tunnelling
terms are off, but the whole settling deck with those cards still stops, so
the cause is not found. The settling run keeps trtol = 1 and
chgtol = 1e-18, and the loop bench stays over its CPU budget (see the
pending list).

Bias-pole fit stopped on a settled gain
---------------------------------------

With R_HF at 10.4 kohm the model bench stopped at ff (development run), because
the ring's vl gain in the last 4 ns window after the ffx step came within 1% of
its DC value (0.992 of it), which the fit of the bias pole refused as a gain
above DC. The same windows read the same with vl averaged by sample or by
time, so the averaging was not the cause. The fit now leaves out the windows
from the first within 2% of the DC gain, fails only on a gain more than 1%
above it or on fewer than three rising windows. The model bench at ff then
gave 2.88 GHz/V just after the step and 10.7 ns (development run after the
change, and the CI run of cbe13ab).


Temperature compensation without headroom
-----------------------------------------

The first temperature-falling share was a copy of a threshold-referenced
current, a Vgs over a resistor, at about 0.8 uA a fin. Its Vgs moved only
8 mV from -40 to 105 C, so the ring's drift at a fixed band grew from 43% to
71% (tt, band 16, vmid, nominal devices, development runs of the ring with
the regulator). Moving the reference to about 20 nA a fin gave a Vgs that
falls by a third over the range, but at 105 C the reference then stayed in
its zero-current state until its start-up leak was made a few microamperes.
The share that cancels the drift is twelve times the reference current less
twelve ibias copies.

The bias diode hangs from vl, and its NMOS cascode and sinks had only 0.15 to
0.35 V below it. With the diode at 1 uA a fin over 80 mV of degeneration the
cascode ran at 44 mV of drain voltage at -40 C. The diode now runs at 0.15 uA
a fin over 25 mV.

Mismatch of the temperature-falling share
-----------------------------------------

With the first compensated bias, twelve seeds of 20 mV offsets on the ring's
devices spread the ring frequency by 12.9% (1 sigma, tt, band 7, vmid, vt at
0.325 V), against 6.5% for the ring before the change. Runs with offsets on
one group of devices at a time gave 10.4% for the reference's PMOS mirror,
whose diode was two instances, 8.4% for the vt share, whose mirrors were
single devices, and 8.8% for the diode and fixed source. The subtraction of
the ibias copies multiplies every error of the reference and its mirror by
about five. The mirror diode is now eight instances, the vt share four a
stage, and the diode and fixed source eight each. The groups then gave 6.8%,
5.0% and 7.7%, and the whole ring still about 12 to 15% over twelve seeds,
so the spread stays near twice the old ring's. The ring bench's seed put the
slowest band at ff 1.3% over 1.6 GHz, and the fixed source was cut by 8%.

Ring gain from vl beyond vl - vc
--------------------------------

With the fixed source cascoded and the sinks summed under one cascode, the
ring's gain from vl beyond vl - vc fell from 161% of its vc gain at DC
(old ring, tt, band 16) to 19 to 57% over vt = 0.15 to 0.5 V (tt, band 7).
The fixed source still changed its current with its own drain voltage,
because the cascode's gate diode hung on a 10 uA sink with 0.12 V across it,
which let the gate follow vl by only 68%, and the fixed source itself had
about 0.1 V of drain voltage. Three changes were tried (development runs at
tt, band 7, DC):

* The cascode gate taken from pgate through 200 to 300 kohm onto a long
  sink, with a cascode of 3000 fins: 17 to 52%.
* Those with twice the length in the diode and fixed source, a long NMOS
  cascode and 10 mV of degeneration: 17 to 36%, at the cost of the mirror's
  match.
* A cascode of 4600 fins on the diode-biased gate: 25 to 45%, with no cost to
  the match.

The last was kept. At 100 MHz, where the bypass capacitors hold both gates to
vl, the ff bench gave 5.2% with vt at 0.15 V and 19.9% at 0.5 V (development
run at tt, before the wider cascode), and the cancellation rose to 23.1 dB at
tt and 24.2 dB at ss. The 10% budget is not met at DC, nor with vt at its
upper end at 100 MHz, because the stack from vl to the ring's supply node
has about 0.25 V for the degeneration, the fixed source and its cascode.

Bias-pole fit after the cascoded bias
-------------------------------------

With the cascoded fixed source the model bench stopped in the fit of the
ring's vl gain at every corner (development runs). At tt the gain in the
windows after the ffx step rose from 4.01 to 4.50 GHz/V over 40 ns and passed
the DC run's figure, and at ss it reached the DC figure within two windows.
Neither has a single pole for the fit to find, and both settle far faster
than the loop's crossover of about 2 MHz, so the fit now returns the DC gain
with no slow part where every window lies within 15% of it, or where the
gain reaches it within two windows. A gain that settles from above, which
the cascodes can give, is fitted as one from below.

Bandwidth and lock time at ss after the temperature-falling share
-----------------------------------------------------------------

With the fixed current falling by about half from -40 to 105 C, the ring at
ss (105 C) runs on less current while the tuning PMOS keeps its
transconductance, so K_VCO/f in the loop's band rose to about 1.4 /V (model
bench, CI run of 12f290d: 4.41 GHz/V in band 0). The loop model then gave
4.45 MHz of bandwidth at N = 16 and 3.11 us of lock at N = 32, over their
rows, where the ring before the change gave 2.65 MHz and 2.64 us.

The tuning PMOS's 600 ohm degeneration sets its transconductance, so K_VCO/f
goes as the inverse of the ring's current. Ring runs at band 7 and vmid
(development runs, nominal devices) gave these K_VCO/f figures at ff -40 C,
tt 25 C and ss 105 C:

* 600 ohm of resistor: 0.87, 1.08 and 1.30 /V.
* 300 ohm, or none on a narrower device: 1.44 to 2.09 and 0.76 to 2.85 /V,
  because the threshold falls at 105 C.
* A PMOS in deep triode alone, gate at vss: 1.04, 0.90 and 0.70 /V.
* 450 ohm of resistor in series with about 150 ohm of triode PMOS: 0.90,
  1.00 and 1.03 /V.

The last was tried in the whole design, with R_HF at 13.6 kohm (development
runs of commit a1881ab). The triode's resistance follows its source, which
sits near vl, so the ring's gain from vl beyond vl - vc rose to 33 to 58% at
ss in the ff bench, and the cancellation there fell to 11.0 dB. At ss the
model bench gave 3.85 MHz of bandwidth at N = 16, inside the row, but the
ring at 105 C ran slower on the bank's end band, so the search margin fell
to 1.07%, under its 2% row, and the lock time rose to 3.37 us. The 600 ohm
resistor was put back, and the bandwidth at ss stays over its row until the
bank covers 3.2 GHz at ss near vmid and the tuning path is biased from the
compensated current.

Lock at ff with the compensated ring
------------------------------------

In the CI run of 12f290d the loop bench's settling run at ff started 9.5 ps
from the settled value that a fit of its tail gives and ended 25.7 ps from
it after 138 reference cycles, so it had not settled. At tt and ss the same
run settled to 0.27 and 1.83 ps.

A repeat of that settling deck with the pump's current saved gave the charge
per reference cycle against the advance of dn over up at the detector. With
equal pulses the pump takes 134 aC from vc, about 8 ps of I_CP, so the loop
balances with dn about 10 ps ahead. The charge changes by 17 to 18 uA a
picosecond of advance below 6 ps and above 16 ps, but by only about 6 uA between
them, so the loop's gain near the ff balance point is a third of its design
value and the last part of the settling takes several R1*C1. The regulator's
feed-forward path is not the cause, since the same deck with ff_en low gave
the same tail.

A bench of the detector and pump alone at ff, with the loop's seed and vc
held, swept the advance over 30 ps either way and showed the same soft regions,
at about -11 and +15 ps, with 0.5 ps steps as with 2 ps. While the first
switch of a pulse is on and the keeper is not yet connected, the other
side's current lands on the copy node vd, which had only its wire
capacitance. 30 fF or 100 fF on vd made the charge linear, 13 to 15 uA a
picosecond over the whole sweep. The pump now has 50 fF there, and the
settling run at ff ended 0.43 ps from its settled value (development run of
commit 73b4c70). The held-gate fault still fails the pump's window at ss,
7.8% against 5%.

Logic cases written before the centring path
--------------------------------------------

On the parameter sets measured from this design, the logic bench failed 32
checks in eight case and set pairs (development run before the listed
misses). The drift and end-out cases expect a loss of lock or a failed
calibration when the ring drifts or the search ends off the bank, but the
measured sets carry a higher K_VCO/f and the centring path, so the loop locks
with vc just outside the window or ends in the failed state instead of the
lost one. The ff ramp from cold fails in Icarus alone, which runs it in
0.5 ms, 50 ps from the reference at -40 C.

The drift cases now take their step from the end of the pump's reach with
vt's share included, and wait 4 us after lock, past the sequencer's early-loss
window, before they drift. The end-out cases take their 1% shortfall from the
end of the pump's 5 mV headroom past the window edge. The ff ramp failed at
its lock check at -40 C, before the ramp, because the ramps stepped the
regulator model by 2 ns, which delayed the feed-forward path and left the
loop ringing by up to 80 ps in both simulators. The regulator model now steps
at most 1 ns, and every case passes in both simulators on all three sets.

Centring offset over its budget
-------------------------------

With the input pair at 24 instances a side and each mirror at 12, the
centring block's offset over 20 seeds was 28.9, 31.2 and 27.4 mV at 3 sigma
(tt, ss, ff; model bench, development runs of commit 5944e73) against the
architecture's 25 mV. A sensitivity run, one instance of each group moved by
10 mV at a time, split the 9.4 mV (1 sigma) at tt into 6.9 mV from the pair
and 3.4 to 3.9 mV from each of the three mirrors. The pair's share falls only
with its instance count, since it already runs in weak inversion. The two
output mirrors already drop 40 mV on their source resistors, and more drop
would cost vt's range at 0.665 V.

With the pair at 48 instances a side, the two output mirrors at 24 and the
inner NMOS mirror at 18 with 800 kohm source resistors (300 devices), the
model bench gave 19.1 and 18.6 mV at tt and ss (development runs of commit
7222c69); at ff one seed's sweep found no operating point without a 10 Gohm
shunt on every node, which moved the offsets at ss by up to 5 mV. A first
try at 1.2 Mohm took the vc-side input into triode at ss and cut gm_T by a
quarter. The same commit added preset and hold runs of the block. The whole
CI run of commit fc43e66, which carried both (clean clone, empty HOME, with
three development runs beside it for its first 35 minutes), took 7164 s of
the 7200 allowed and failed:
with the planted C_T fault the preset run stopped at tt even with the shunt,
so the model bench gave no centring bandwidth. The block, the preset and hold
runs and the parameter sets were put back to 192 devices; the offset stays
on the pending list. The next attempt needs an operating point at ff without
a shunt and a preset run that survives a small C_T, within the CI time.

The third attempt works on the pair's headroom instead of the device count
alone. Operating points of the block (a development script outside the
project, under the model bench's fixture) showed the vc-side pair's drain 0.16 V
under its source at ss, which is why the larger inner degeneration had put
it in triode. The pair's devices were lengthened from 100 nm to 1 um, which
raises the tail node by 40 to 66 mV, and the inner mirror was given four fins
a device, which lowers its diode by about 40 mV more. The inner mirror then
takes 150 mV of degeneration and the vmid-side mirror 60 mV, and the pair was
split into 40 instances a side and the PMOS mirror into 18, whose 40 mV drop
could not grow because the upper range end lies only 62 mV above the upper
flag at ff, 12 mV beyond the 50 mV it must keep (236 devices). The same
sensitivity run as before, from that development script, at tt then gives 7.3 mV (1 sigma): 5.2 mV
from the pair, 3.3 mV from the vmid-side mirror, 3.5 mV from the PMOS mirror
and 1.6 mV from the inner mirror. Over the 20 seeds the block's own runs gave
22.4, 22.8 and 22.3 mV at 3 sigma (tt, ss, ff, development runs of commit
47a3823), with gm_T at 781, 517 and 1210 nS and the lower range end at 0.130
to 0.135 V, 62 mV or more under the lower flag.

At ff some seeds found no operating point at vc = vmid or 30 mV under it,
though the same point converged from a neighbouring vc and with a 1 Tohm
shunt on every node. The offset runs now sweep vc out from vmid both ways and
carry that shunt, the size of gmin, whose 0.3 pA is far under the output's
nanoamperes. On the old block the two-way sweep alone left the figure at ss
unchanged to the printed digit (31.2 mV), and the sweep with the shunt did so
at ff (27.4 mV). On the new block the two-way sweep with the shunt moved the
figure at tt from 22.3 to 22.4 mV and left ss at 22.8 mV. The preset and hold figures now come
from the DC sweeps that the block's run already makes, so no transient run
of the block is left to stop on a small C_T.

Ring spread under the offsets
-----------------------------

The temperature-falling share was twelve reference currents less twelve
ibias copies, which multiplied every offset of the reference and its mirrors
about five times. The bias block now builds the ring's bias without any
difference of currents, but twelve named seeds with the regulator, bias block
and vco drawn still spread the ring by more than the 5% row.

The first attempt kept the old vco under the new bias block and gave 13.65%
at tt and 14.1% at ss. Runs with one group drawn at a time put 9.4% on the
vco's diode and fixed source, 6.6% on the bias block and 3.7% on the ring
stages. The second attempt removed the vco's bias cascodes, split its diode
and fixed source into 16 units a side with 0.11 V on their source resistors,
and split the tuning PMOS and ring stages into four instances each, which gave
10.14% at tt. The third attempt put the sum mirror into 24 units, reworked the
vt share's tail and the reference's feed, and ran the vco's mirror at a lower
density so that isum keeps its headroom at -40 C. The ring bench then gave
9.98, 10.92 and 9.46% at tt, ss and ff (development runs of commit a3002e4).

The cause is headroom. At -40 C isum sits 0.185 V above ground, and the two
mirrors that set the ring's current, the sum diode to isum and the vco's
diode to its fixed source, share about 0.23 V of source drop. Each unit's
20 mV offset is then worth about 7% of its current, and 5% would need about
four times the units in both mirrors.

Bias noise over its budget
--------------------------

The bias block's gates sit behind a 50 kHz low-pass, but above the loop's
crossover the relative noise of isum is 4.6e-8, 6.9e-8 and 3.4e-8 /sqrt(Hz) at
tt, ss and ff against 1.2e-8 (.noise of the block with BSIM-CMG's default
noise parameters, development runs of commit a3002e4). The floor is the
output units' own channel and resistor noise, which no filter on their gates
removes.

The second attempt put the filter where that noise ends, on the fixed
source's gates in the ring: 80 kohm from the diode and 200 pF to vl, a 10 kHz
pole at tt. A first sizing with 100 pF and a 40 kHz pole brought the relative
noise above 1.9 MHz to 4.2e-9 but left 2.2 ps through the loop at tt, because
the noise from 30 kHz to 1 MHz, where the loop's error transfer is 0.001 to
0.5, still came through; with 160 kohm the filter resistor's own noise, which
falls as 1/(C sqrt(R)) above the pole, set 1.05 of the 1.11 ps at ss
(development runs of commit 68fcc03 with that resistor made noiseless). At
80 kohm and 200 pF the model bench gives 1.73e-9 /sqrt(Hz) above 1.9 MHz
and 0.81 ps at ss (model bench at ss, development run of commit 1db115b).
A transmission gate shorts the resistor while hold is high, so the ring's
current settles under the sequencer's hold before the band search counts,
and the model lets the ring's vt follow through both filters.


The same block took 23.0 us at ss and 23.6 us at ss -40 C to come within 1% of
its final current after a 1 us supply ramp, against the plan's 20 us, because
the output filter's time constant is about 4 us there (tt 18.5 us, ff 14.4 us,
ff 105 C 13.8 us; `make bias-startup`, development runs of commit a3002e4).
An NMOS switch now shorts that filter while hold is high, as the sequencer
holds it from reset, and every case settles within 1.7 us (development run
of commit e7144aa).

Regulator bandwidth set by its own offsets
------------------------------------------

The model bench and the ff bench read f_LDO from different seeds, and at tt
tones with the ring oscillating gave 540 MHz on the loop's seed, 760 MHz on
the ff bench's seed under the model's instance names, 701 MHz in the ff
bench itself and 992 MHz on nominal devices (development runs of commit
91a3fe4). Whether the ring oscillates moved the figure by only 10% (490 MHz
from the AC analysis at its static operating point on the loop's seed), so the
two benches disagreed because of the regulator's own offsets. Drawing one
group at a time put most of it in the beta multiplier (591 MHz alone, from
about 950 MHz), whose 107 mV of n UT ln 24 faced about 11.5 mV of offset
between its six-instance sides, and the rest in the load mirror (781 MHz)
and the tail mirror (1058 MHz). Twelve seeds spread f_LDO by about 42% (1
sigma) at tt, and one read 4 MHz.

The regulator now takes its tail from a degenerated leg of the beta
multiplier, whose diode has 24 instances and whose wide side runs at a
fiftieth of its density. The PMOS mirror drops about 120 mV on 8 kohm source
resistors, the loads about 45 mV, the tail about 150 mV, and Cm went from 118
to 200 fF (92 devices, 68 before). Twelve seeds at tt then spread f_LDO by
7.1% (566 to 743 MHz, static), and the loop's seed gives 597, 440 and 778 MHz
at tt, ss and ff with the ring oscillating (development runs of commit
513d908). Stronger PMOS degeneration (12 kohm) gave 5.8% but left the wide
side 0.09 V of drain voltage at ss. Filtering the load's gate gave 6.0% but
widened the ss to ff ratio to about 2. So the 5% spread and ss inside 700 MHz
+-30% are still open.

The second attempt degenerated the input pair with 1 kohm a side (gm Rs
about 1.8 at tt), so f_LDO goes as about 1/((Rs + 1/gm) Cm), and doubled the
tail and the loads' units to keep the gain and the loads' share of the offset.
Twelve seeds at tt then spread f_LDO by 3.4% (static AC, 626 to 692 MHz),
inside the 5% goal, and the ff bench's cancellation rose to 17.6, 23.5 and
13.7 dB at tt, ss and ff (development runs of commit 14b6463). The corner
window is still missed. With the ring oscillating, the loop's seed gives 632,
447 and 876 MHz and nominal devices 724, 516 and 1014 MHz, so ss on the loop's
seed and ff on nominal devices lie outside 490 to 910 MHz. The ratio of ff to
ss is about 2.0 against the window's 1.86, because the pass device's gain
falls at 105 C (9.3 against 15.3 mS at tt), and the loop's seed reads 13%
under nominal with vl 28 mV high. A single resistor between split tail halves
(31% spread), a wider pass device (ss 438 MHz static), no follower, no Rm
(9.4 dB of peaking at ss), and gm Rs from 1.3 to 4 with Rm, Cout and the
currents varied all left the ratio near 2 or worse.

The third attempt began by drawing the loop's seed on one group at a time
with the ring oscillating (tt, band 7, vc 0.3307 V, the model bench's tones;
development runs of commit c1f86f8). Nominal devices read 723.5 MHz with vl
at 546.6 mV, every device drawn 631.9 MHz with vl at 574.6 mV, the
regulator alone 633.5 MHz, and the vco, bias block or filter alone 721.8 to
724.3 MHz. Inside the regulator the input pair alone gave 691.2 MHz (vl
560.3 mV) and the loads alone 674.1 MHz (vl 563.7 mV). So the shift is the
regulator's own input offset and not the ring's load: lowering vc by 30 mV,
which raises the ring's current, moved f_LDO by only 1.5%. The offset acts
through the pass device, which runs at 153 mV of Vsd (125 mV on the loop's
seed), where its gds rises from 1.05 to 1.78 mS against about 15.5 mS of gm.
The gain A2 from the amplifier's output to vl at 600 MHz is only about 4, so
f_LDO goes as Gm1/Cm times about A2/(1+A2). A2 is 2.52, 4.15 and 6.49 at ss,
tt and ff with the pass device's gm (9.3, 15.4 and 22.4 mS), and that factor
times the passives' 1.65 gives the measured ff to ss ratio of about 1.97.

Twelve seeds at tt with the ring oscillating spread f_LDO by 4.44% (651 to
751 MHz, mean 698.9 MHz). A bleeder of 0.8 mA from ibias, the follower sinks
tripled, the replica follower tripled, a longer pass device (30 and 40 nm),
the pair at 12 units a side and the loads at 18 a side all left the ratio
at 1.98 to 2.11 or the loop's seed 8.6 to 10.1% under the ff bench's seed
drawn on the model's instance names, and Cm returned to the pair's source
node fed the input forward and gave no -3 dB point below 2 GHz. Only a behavioural test narrowed both:
indirect compensation through an ideal current buffer (Cm from vl into a
virtual ground, its current mirrored into the amplifier's output, no Rm) gave
706.8, 524.2 and 967.4 MHz on nominal devices (ratio 1.85) and agreed with
the ff bench's seed within 4.8% at tt and 3.7% at ss. A transistor buffer for
it needs about 60 uA through a matched common-gate pair on both sides of the
loads, which leaves them no headroom at 0.665 V, and even the ideal buffer
keeps about 1.12 of the ratio from the pass stage's gain. No candidate was
better than the second attempt, so none is in the design. The next step is a
pass stage with more gain at 105 C together with such a buffer.

Transistor cycles drifting from their start
-------------------------------------------

In the CI run of commit 3769454 the ten transistor cycles at tt moved 8.83 ps
from settled, about 1.6 ps a cycle, so no spur was given there. Rerunning that
run's decks with the slow nodes saved showed the ring speeding up by 0.014%
over the first 35 ns with a time constant of about 12 ns. The bias diode's
Vsg (vl - isum), which then drove the fixed source's gates, rose by 27 uV,
because the preset did not carry isum and the operating point solved it
against vl's instantaneous value. vc also started at C1, although the ring's
gate charge holds it up to 2 mV off C1 at any instant, and that charge pulled
ffx, which came back 40 uV toward vl0 over 30 ns. vt, vl0, the bias block's
filter node and the pump's bias moved by under 0.5 uV. The sign of the drift
followed the direction of the last fit run's step in vc at each corner.

The whole deck now starts from the preset run's last state, isum included,
with C1 from the settling run and the ring's instant offset kept on vc and
ffx. The fixed source's gate filter also holds its Vsg within 0.2 uV. At tt
and ff the cycles then stayed within 2.84 and 2.12 ps (spur -81.4 and
-85.2 dBc), but at ss they moved 5.59 ps (development runs of commit
c07ad6c), because the start added the settling run's steady 66 to 75 uV of
ffx under vl0 to the open ring's ffx, which already carries it. ffx now
starts at the open ring's own value, and the cycles stay within 1.88, 3.25
and 1.81 ps at tt, ss and ff (spur -74.8, -73.4 and -80.7 dBc, CI run of
commit 877e1e1). A first tt run stopped after the
settling run with time not strictly increasing, because the step fell below
1e-16 s and ten-digit columns wrote equal times; the bench writes fifteen.

Lock at ss over 3 us after the regulator's change
-------------------------------------------------

The ss lock at N = 32, from band 1, whose residual lies far from vmid, took
2.73 us in the CI run of commit 3769454 and 2.99 us with a half-step residual
on every band. After the regulator's input pair was degenerated it took
3.03 us (model bench at ss, development run of commit ff3413a). C1 came down
from 60 to 54 pF, as the plan allows, and the loop model on the same run's
figures then gave 2.67 us, with the phase margin at 60.2 to 60.5 degrees at
ss and 60.2 to 60.4 degrees at tt and ff.

Ramp bandwidth read at the wrong lock point
-------------------------------------------

The model bench gave 4.67 MHz as the highest bandwidth along the ramps at ff,
against 3.9 MHz (CI run of commit 3769454). Each sample along the ramp took
I_CP from the bias copy at the ramp's vt, but K_VCO from the band's slope at
its lock point at the corner's own temperature with vt at vt0. On the ramp
from 105 to -40 C the band calibrated hot locks at -40 C only because vt has
moved, and without vt its lock point lay past the window edge, where the
band's slope is steepest. The samples now take the slope at the vc and vt
that the loop holds, and the ring's gains go as 1/I with the ring's current
following the copy away from vt0. The ramps then give 2.60 to 3.57 MHz at ff
(model bench, development run of commit 5166940).

Cancellation in the model and in the ff bench
---------------------------------------------

The model bench's feed-forward residual at 100 MHz reads -24.0, -17.3 and
-20.2 dB at tt, ss and ff (development runs of commits 1db115b and 5166940),
while the ff bench cancels the ring current's ripple by 18.5 dB at tt
(development run of commit 5166940) and by 18.6 and 11.5 dB at ss and ff
(CI run of commit 3769454, before the ring's gate filter). The gap exceeds
3 dB at tt and ff. Both figures are the depth of a notch, and the model's is
set by the ring's vl gain against its vc gain, K_VL/K_VCO = 1.11 at tt: with
that ratio at 1.0 the residual reads -25.6 dB, and at 0.85 it reads -14.4 dB.
The ff bench measures current, so it leaves out the ring's gain from vl
beyond vl - vc (15% at 100 MHz at tt), which the model's K_VL carries, and
the model takes K_VL from a step of vl rather than at 100 MHz. The two
benches' seeds differ in f_LDO, but the ff bench's f_LDO in the model moves
its residual by less than 1 dB (-24.0 to -24.2 dB at tt with 665 MHz, -17.3
to -18.1 dB at ss with 478 MHz). So a few percent
of gain at 100 MHz accounts for the gap, and no single cause has been
isolated.

Window comparator spread and convergence
----------------------------------------

The first window comparator set its trips from a network that joined vdd, the
ibias gate and vss through four resistors of several Mohm, which held them at
0.388 and 0.264 V within 0.4 mV over the corners. Its two NMOS pairs had 24
instances a side and fed single-device gain stages. Over 20 seeds at tt the
trips spread 10.7 and 14.4 mV (1 sigma) and three seeds left the output high
over the whole sweep, because an offset in the gain stage swamped the first
stage's small swing. The model bench at ff stopped twice with ngspice in
trouble at the ibias node, which the network loaded, and the centring
block's runs took 1,175 CPU-s at tt against about 500 (development runs of
commit bae20bf).

Pump sized for one current
--------------------------

With I_CP following the bias block's copy it spans about 11 to 25 uA, and the
first sizing of the new pump (2.7 kohm source resistor, 2-fin bias diodes, an
8-fin source switch) left the source cascode about 34 mV of drain voltage at
vc = 0.39 V at ss, -40 C, 0.665 V and 25 uA (an operating point in a
development run before commit e92eaad). Halving the switch's drop and using 4-fin bias
diodes fixed it. The first planted fault on the 4:1 mirror wrote only the
source's fins four times smaller, which gave 11.24 uA at tt and passed the
pump current row. The fault now scales the source resistor with the fins, as
a designer copying the wrong unit would.

Transistor cycles drifting at ff
--------------------------------

At commit 71a3047 the ten transistor cycles at ff moved 4.19 ps a cycle from
the settled state (17.3 ps), so the loop bench gave no spur there. A rerun of
that commit's ff loop bench with the filter and regulator nodes saved
(development run) showed the mechanism. Over the first 50 ns vc rose 0.9 mV
above the filter's C1 node, ffx followed it through C_HF, and vl followed
ffx by 1.0 mV, while vt and the bias nodes stayed within 0.1 mV. The ring's
gain from vl beyond vl - vc (the pending item on the vl path) turns that into
about 0.04% of frequency, which is the drift. The loop was pulling the ring
toward a frequency 0.04% from the one the two trims had set, so the trims
left that much between the trimmed open deck and the closed deck. The only
block changed between 71a3047 and 21939e8 was the centring block, and at
21939e8 the drift fell to 0.81 ps a cycle (1.66 ps from settled, spur
-73.0 dBc, CI run of 21939e8). Which of the centring block's loads on vc and
vmid moved the closed deck's frequency by that much was not isolated.

The second attempt took its trips from a plain divider of vdd at 0.391 and
0.586 of the supply, where the pump's sink and source run out of headroom at
each supply, and kept the comparators (branch ``window2``, not in the
design). A comparator with a mirror-image second stage behind 24-instance
pairs 1 um long still spread 8.5 to 10.7 mV (low) and 11.8 to 15.4 mV (high)
at 1 sigma over 20 seeds at ss, with three to five seeds stuck. Its tails
came through the single-device nbias chain, and in one seed a tail rose from
80 to about 124 nA, so the load's 0.36 V of degeneration left the pair 4 mV of
drain voltage. The model bench's offset run then stopped at ss and ff with
every node going to NaN at the first point of a seed's sweep, also with the
divider in place of the ibias network, and a single 20 nm inverter on the
weakly biased second-stage output made the nominal operating point fail in a
small deck. Supply-proportional trips also cannot pass the logic bench's
1%-inside case at tt and ff while the models fix the window at 0.26 to 0.39 V
(development runs of branch window2). A bias chain of several instances, a
degeneration of 60 mV or less, and trips and model window edges that agree on
how they follow the supply were the next steps.

The third attempt (branch ``window3``, not in the design) set fixed trips at
0.387 and 0.263 V from a resistor network between vdd, the ibias gate and
vss, which held them within 1 mV over the corners, and built each comparator
from resistor-loaded stages only: a first pair of 36 instances a side, a
second pair of 8, a resistor-loaded output stage and a resistor-loaded NOR,
with resistor tails and vc through 1 Mohm and 20 fF. No seed stuck at tt or
ss, and the model bench converged at every corner. The low trip still spread
7.5 and 7.9 mV and the high trip 4.9 and 4.8 mV at 1 sigma over 20 seeds at tt
and ss, three seeds at ff stopped their sweeps with ngspice in trouble at the
ibias node, the 181 added devices cost the centring runs 160 to 300 CPU-s a
corner, and the loop's seed put the low trip 13.5 to 15.5 mV inside 0.26 V,
while 1% of frequency is only 7.7 to 11.4 mV of vc. So the end-out cases
ended in cal_fail with oe low on every set in both simulators, but the
1%-inside case at the low edge found no lock on any set (logic and model
benches, development runs of commit aeaf1ff). A 1%-inside case leaves about
8 to 11 mV of trip tolerance, about 2.5 mV at 1 sigma, which 20 mV per
instance reaches only with some 130 instances a side. Either the loop's
window edges take the comparator's measured trips, or the search margin
allows for the comparator's offset; the window comparator stays out of the
design until one of them is set.

Temperature check fooled by the compensated ring
------------------------------------------------

The ring bench's reach runs checked that `option temp` took effect by asking
the ring at vt0 to move by 1% between -40 and 105 C. With the bias block the
ring drifts only 1.5 to 3.7% over that span, and at ss under the new
regulator less than 1%, so the check stopped the ring bench at ss in the CI
run of commit 000948d although the setting had taken. The bench now reads a
diode probe at 1 uA beside the ring, which falls about 0.3 mV/K, and requires
at least 0.1 mV/K.

Centring block without an operating point at two crossings
----------------------------------------------------------

`make crossings` ran the model bench at ss and -40 C and at ff with ss
passives (runs of commit 32b7d8a), and at both the centring block's DC runs stopped with ngspice in
trouble at the ibias node. At ss and -40 C the source-current sweep of vt at
vc = vmid - 0.1 V lost its operating point at vt = 0.2 V, where the lower
flag's comparator switches, even with 5 mV steps. That sweep only serves the
range end above vt0, so it now starts at 0.4 vdd, which left the tt figures
unchanged (model bench at tt, development run of commit 961794b, every figure
equal to the CI run of commit 877e1e1). The run then stopped in the offset
sweep at vc = vmid instead, and at ff with ss passives the sink sweep still
stops at vt = 0.22 V. A transient of the same block at ss and -40 C, with vt
held at 0.15 or 0.2 V, failed at its first point, with uic too, and shorter
copies of ibias (1.2 instead of 2.4 um), a voltage-driven ibias, `rshunt`,
`gmin` and more stepping did not help it; with ibias driven the trouble moved
to the hold inverter. The third window
comparator attempt met the same trouble at ff. The failing DC points lie on
or near a balance point of a stage biased at tens of nanoamperes: vt = 0.2
and 0.22 V are the lower comparator's threshold, 0.30 of the supply, and the
offset sweep starts at vc = vmid, near the transconductor's balance.
Starting the source sweep 3 mV off the grid (the deck of commit 87b6cf4) and
the offset sweep 3 mV above vmid (the deck of commit 32b7d8a) let both ss and
-40 C decks converge; the sink sweep at ff with ss passives was not retried.
The sink, source and offset sweeps now start 3 mV off their grid or vmid,
and the flag sweep as the next note says.

Band overlap at -40 C and the low supply
----------------------------------------

At ss and -40 C the ring's K_VCO/f falls to 0.50 /V, against 1.27 /V at ss
and 105 C, and adjacent bands overlap by only 0.88% against the 5% row
(ring bench, `make crossings`, runs of commit 32b7d8a). At ff with 0.665 V
and -40 C K_VCO/f is 0.54 /V and the overlap 1.92%. The ring
is slowest to tune cold and at the low supply, where the tuning PMOS has the
least overdrive against a fixed source that the threshold share holds up.
At ss and -40 C the fastest band also reached only 3.165 GHz at vmid. The
seven-bit bank brought its largest step from 4.07 to 2.70% there and band 0
to 3.423 GHz on the loop's seed, and the overlap rose to 2.21% at ss and
-40 C and 3.04% at ff, 0.665 V and -40 C (`make crossings`, runs of commit
7d5e460), still under the row, because the overlap is the window's span less
the step, and the span at 0.50 /V is only 6.5% (pending list,
``crossing_overlap_cold``).

Model bench too long for its planted fault
------------------------------------------

The ``center_ct_digit`` fault reruns the model bench at every corner, and the
bench took 14.2, 13.0 and 16.4 minutes of wall time and 851, 777 and 984 s of
CPU at tt, ss and ff (development runs of commit 2fc30aa, one corner at a
time on a shared machine), against the 6 minutes a corner that the faults'
phase allows. Every ngspice run went after the one before. At tt the
centring block's offset over the loop's seed and 20 others took 201 s, the
band table 141 s (64 bands at vmid and 18 at the window edges), the two vl
step runs 117 s, the ring at four temperatures 90 s, the centring block's
preset, range and flag sweeps 58 s, the regulator's tones 34 s, the pump's
pulses 30 s, the four gain runs 25 s and the rest 11 s. The time-domain
model took about 140 s more, most of it in the two 1 ms die ramps of each
ratio, where half the time went to numpy's interpolation of the bias copy,
called at every loop event.

Each of the 42 offset sweeps solved its first point with dynamic gmin
stepping, about 9,300 Newton iterations and 5 s at tt. Source stepping
alone was 20 times faster but moved gm_T by 0.24% at tt and lost the loop's
seed at ff. The bench was changed as follows.

- The runs go side by side as soon as their inputs are in, at most three
  ngspice processes at once, each in its own folder with one thread. The
  band table at vmid is read in three interleaved sessions and the window
  edges in two, the vl step runs, the gain runs and each temperature in
  their own sessions, and the centring block's preset sweep apart from its
  range and flag sweeps. A ring run gives the same data to the last digit
  alone or in a session, and a DC sweep solves its own first point, so
  these figures are unchanged.
- The corner's own temperature is one of the table's three at tt, ss and
  ff, and its five ring runs wrote exactly the data of that temperature's
  runs. They are run once.
- The 20 seeds' offset sweeps start from the loop seed's node voltages at
  vmid as nodesets. They converge without gmin stepping (172 Newton
  iterations for three seeds at tt instead of 37,528), and each offset
  moves by at most 10 uV. The loop's own seed keeps the old start, so the offset and
  gm_T that the model takes, and the centring bandwidth, are unchanged.
- The pump's pulse run stops after the first level at or above vmid, and
  gives the levels it reaches exactly as the whole staircase does.
- The five ratios and the cold start run in three processes, and the bias
  copy is interpolated at every loop event in plain floats by numpy's own
  formula, which gives the same figures.

Every figure that the bench prints came out equal to its last printed digit
at tt, ss and ff except the offset's spread, the CPU and
``params_deviation_pct`` (development runs of commit bb1296d, one corner at
a time on the shared machine). The block figures written beside them are
the same numbers except the 20 seeds' offsets. The committed parameter sets
still hold the seeds' old offsets, so their deviation rose from 0.00, 0.10
and 0.10% to 0.26, 1.21 and 0.75%, each set by a seed whose offset is
under 2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time, before and after
     - CPU, before and after
     - Offset, 3 sigma over 20 seeds, before and after
   * - tt
     - 14.2, 3.2 minutes
     - 851, 521 s
     - 22.370, 22.365 mV
   * - ss
     - 13.0, 3.2 minutes
     - 777, 526 s
     - 22.775, 22.778 mV
   * - ff
     - 16.4, 3.5 minutes
     - 984, 569 s
     - 22.336, 22.338 mV

With the C_T fault applied to a copy of the tree, the bench at tt gave a
centring bandwidth of 42.2 kHz against the row's 10 kHz and failed
``centring_bandwidth`` in 3.0 minutes (development run of commit bb1296d).

Charge-balance window outside its record
----------------------------------------

The first charge-balance run of the loop bench placed its first feedback edge
3 ns after the operating point and ended half a cycle after its last one, as
the settling run does. The charge of each cycle is integrated over a whole
reference period centred on its reference edge, so the first and last
windows reached outside the record and the transistor branch failed without
a figure (development run of commit 7413c16 at tt). The feedback edges now
start at 8 ns and the run ends 1 ns after the last window. The same run
showed the pump drawing 2.2 to 2.5 nA out of vc between pulses, about 1.5 ps
of offset, so each window spans the whole period rather than the pulse alone.

Loop bench over its time at ff
------------------------------

With the settling run and the transistor cycles side by side, the loop bench
still took 31.6 minutes at ff (development run of commit cb5911e), over its
30 minutes a corner. The shared stages took 5.8 minutes and the transistor
branch 25.8, of which the ten cycles were 22.1. The fit's two gain runs start
from the same state, and the charge-balance run needs only the lock point's
vc, so both pairs now run side by side. The shared stages take 5.2 minutes at
ff and the bench 27.8 (development run of commit 8a948f0 at ff).

Loop bench slowed by the other benches in CI
--------------------------------------------

With its two branches side by side, the loop bench took 22.8, 19.4 and
27.8 minutes at tt, ss and ff alone (development runs of commit 8a948f0), but
32.8, 27.2 and 36.6 minutes in the CI run of commit bd5e98b, where it shared
the 8 cores with the ring, ff, cp, model and logic benches. The model bench
runs three ngspice processes at once and the loop bench two, so up to about
twenty processes were runnable, and the load average stood at 11 to 12 while
the loop's ff branch ran. The loop bench at ff also started 3.3 minutes after
the others, once the cp bench had freed a job slot. The benches' phase took
39.9 minutes against its 32, and the whole run 48.1 minutes against 45 (7.5
minutes of faults). Every bench but the loop bench now lowers its own priority
and that of its ngspice runs to niceness 10 (``spice.run_in_background``), so
the loop's six processes keep their cores and the others take what is left.
In the CI run of commit 09ab37c the loop bench took 25.3, 20.6 and 28.8
minutes, the benches' phase 31.7 and the whole run 40.6. The niced benches
took longer (the ring bench 23 to 26 minutes), but they ended before the
loop bench at ff.

Random jitter over the row at the slow corner
---------------------------------------------

The noise bench first estimated 6.74 ps rms at ss against the 5 ps row, and
4.70 ps at tt and 3.34 ps at ff (development runs of commit a3922fc, lost before it landed; estimates
from device noise with BSIM-CMG's default noise parameters). No one source
carried it. At ss the regulator gave 3.95 ps, R_HF through the feed-forward
path 3.52 ps, R1 2.59 ps, the ring's stages 2.47 ps and the ring's supply
sources 2.12 ps, and every one of them is white noise within the band, with
flicker under 0.3 ps, because the loop's high-pass removes it below the
1.7 MHz crossover. About half of the regulator's noise power at 1 MHz came
from its input select switch (Nsfp, two fins), whose channel resistance sits
in series with the regulator's reference, and most of the rest from the
pair's source and load resistors. R_HF's thermal noise reaches vl below f_HF
(11 MHz at ss) as kT/C_HF, and R1's reaches vc, so both scale with the ring's
gains (K_VL 4.1 and K_VCO 3.9 GHz/V at ss) over a crossover of only 1.7 MHz.
The supply sources' share is mostly the fixed source's 137 ohm degeneration
resistor. Three attempts followed, each run with the noise bench at ss:

1. The select switches went from two fins to 16, and the regulator's share
   fell to 3.03 ps, 6.25 ps in all (development run of commit 8f149e3, lost before it landed).
2. C_HF went from 0.8 to 1.2 pF with R_HF from 13.6 to 9.1 kohm, so f_HF
   stays at 14.3 MHz at tt, and R_HF's share fell to 2.79 ps, 5.93 ps in all
   (development run of commit fa6f402, lost before it landed). The model's phase margin at ss fell
   from 61.3 to 59.4 degrees in the noise bench's own figures, and the ff
   bench at ss gave 22.3 dB of cancellation with f_HF at 11.09 MHz.
3. The regulator's first stage runs at twice its current with half its
   source and load resistors and twice Cm, which halves its input noise at
   the same f_LDO. The regulator's share fell to 2.41 ps, 5.61 ps in all
   (development run of commit f7b231b, lost before it landed), and the ff bench at ss gave f_LDO
   512 MHz against 497 MHz before and 22.8 dB of cancellation.

The row is still missed by 0.6 ps. What is left is spread over R_HF
(2.79 ps), R1 (2.58 ps), the ring's stages (2.53 ps), the regulator
(2.41 ps) and the supply sources (2.17 ps). Every one of them scales with
K_VCO/f, which is 1.27 /V at ss against the architecture's 0.71 to 1.1 /V,
because the tuning transconductance is fixed by its degeneration while the
ring's current falls at 105 C. A lower K_VCO/f needs a finer band step to
keep the overlap row, which is the bank's seventh bit, so the row waits for
the bank span. A lower R1 with more pump current would break the pump's
current row at ff, and a larger C_HF costs about 1.5 degrees of phase margin
for each further 0.4 pF. The row stands in ``signoff/pending`` with its best
figure.

With the seven-bit bank the jitter at ss reads 5.74 ps (CI run of commit
ac01014), with K_VCO/f at 1.29 /V in band 8. The bank's 2.7% step now leaves
room in the overlap row at ss and 105 C (13.9%), but at ss and -40 C K_VCO/f
is already 0.50 /V and the overlap 2.21% (`make crossings`, runs of commit
7d5e460), so a lower K_VCO/f at the hot corner waits for a tuning gain that
varies less with temperature.

Noise bench over its CPU budget
-------------------------------

The first noise bench took 389 CPU-s at ss (development run of commit
793a89b, lost before it landed), over its 5 CPU-minutes a corner. The model bench's two 40 ns step
runs for K_VL took 114 s of it. K_VL now comes from the ring's current gain
from ffx at 3 MHz over its gain from vc, read in the noise deck's own AC runs,
times K_VCO; at ss it reads 4.08 GHz/V against the model bench's 4.43. The
noise sweeps went from five to three points a decade and the ISF runs from
100 to 80 points a cycle, which moved the ring's ISF by under 2%. The bench
now takes 239, 244 and 251 CPU-s at ss, tt and ff (development runs of
commit a3922fc, lost before it landed).

Stage PMOS noise counted without its supply node
------------------------------------------------

The first estimate weighed every stage device's noise by its node's ISF alone
and gave the ring's stages 4.44 ps at ss (development run of commit 793a89b, lost before it landed).
A stage PMOS draws its noise current out of the supply node vr, whose charge
moves the phase too, by 2 pi times the ring's gain from the current into vr.
With that steady term taken off the PMOS devices' ISF the stages give 2.47 ps.
Four kicks into vr give 0.0248 rad/fC against 0.0239 rad/fC from the AC gain,
so the two agree within 4% (development run of commit de50cfd at ss, lost before it landed).

Noise tables not written after the first run
---------------------------------------------

In a session of several noise runs, the second run wrote no table: ngspice
numbers each run's plots anew (noise3 and noise4 after noise1 and noise2 were
destroyed), so ``setplot noise1`` found nothing. The bench reads each run's
densities from the plot before the current one (``setplot previous``), which
is the density plot after every noise run.

ISF run judged short at tt
--------------------------

The noise bench failed at tt with "isf_kicked stopped at 4.113e-08 s before
4.113e-08 s" (development run of commit 21df713 at tt, lost before it landed). The deck wrote the
stop time with six digits, which cut it by more than the run check's
tolerance of one part in a million, so a complete run was judged short. The
bench now rounds the stop time once and uses that value in the deck and in
the check.

Noise bench without an operating point at ff
---------------------------------------------

At ff the PFD pulse run stopped at its operating point on the reference input,
and then the filter and centring deck's noise analysis found no operating
point, with the centring block's nodes at NaN (development runs of commits
485de89 and 46b8c25 at ff, both lost before they landed). The PFD's set nodes are dynamic, so the pulse run
now starts them precharged and takes the loop bench's options (trap with
``chgtol=1e-18``, ``xmu=0.45``). Every noise deck now has the loop bench's
1 Gohm shunt on each node in place of 1 Tohm, with which the ff deck
converged in 11 s.

Bank short of 3.2 GHz at vmid
-----------------------------

The six-bit bank, 9.625 fF a unit on 100 fF fixed, spanned about 3.5:1 with a
largest step of 4.07% at ss. Its band 0 gave 3.188 GHz at vmid at ss (CI run
of commit 0b0e66a) and 3.165 GHz at ss and -40 C (`make crossings`, runs of
commit 32b7d8a), under the 3.264 GHz that 3.2 GHz with 2% of search margin
needs, so a part calibrated on the slow side could not reach 3.2 GHz at vmid.
A smaller fixed capacitance alone would have raised the step over 4%. The
bank now has seven bits of 5.5 fF a unit, so the step falls to about 2.5%
while 128 codes still span more than the fast corner needs. In development
runs of the band sweep on bank variants (before commit d191cf0), 80 fF fixed
gave band 0 at 3.452 GHz on the ring bench's seed but 3.261 GHz on the loop
bench's seed at ss and -40 C, because the filter's buffer moves vmid and the
bias offsets move the ring with the seed. The fixed capacitance went to 70 fF,
and the span is now judged on both seeds.

Loop seed's vmid taken on the ring's seed
-----------------------------------------

The ring bench's first run of the loop seed's end bands (development run at
ff on the tree before commit d191cf0) printed the same vmid, 0.3399 V, for both
seeds. The bench's session drew every device's offset from its own seed
whatever seed it was given. The session now passes the seed to the draw, and
a unit test checks that the loop's seed draws other offsets.

Ramp phase margin read away from the held point
-----------------------------------------------

At ss and -40 C the model bench gave a ramp phase margin of 50.2 to 51.1
degrees against the 55-degree row (`make crossings`, run of commit 7d5e460).
The figure took each calibrated band's K_VCO at its lock point at the
corner's own temperature and scaled it by the ring's drift. With the tables
taken cold, the band that a hot calibration chooses locks near the window's
fast edge there, where the band's slope is steepest, while along the ramp the
centring path holds vc near vmid and moves vt. The ramp bandwidth already took
its figure where the loop held vt and vc. The phase margin is now read at the
same held points, as the row's centring path requires: 56.7 degrees at ss and
-40 C (model runs of commit 822ca4f), and 58.5, 56.3 and 58.7 degrees at tt,
ss and ff (CI run of commit ac01014), where the earlier reading gave 58.2,
56.9 and 57.7 (CI run of commit 0b0e66a).

Centring block's flag sweep without an operating point
------------------------------------------------------

With the sink and source sweeps started 3 mV off their grid, the centring
block converged at ss and -40 C, but at ff with ss passives the flag sweep
(vc at vmid, track low, vt from 0 in 10 mV steps) still lost its operating
point near vt = 0.22 V (`make crossings`, run of commit 7d5e460). Starting it
at 3 mV in 7 mV steps, so that no point falls within 3 mV of 0.22 V,
converged at every corner and crossing (development runs of the centring
block's sweeps on the tree after commit 7d5e460).
