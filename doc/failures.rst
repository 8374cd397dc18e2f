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
