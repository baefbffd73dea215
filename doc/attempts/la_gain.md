# Post-amplifier gain over temperature and the resistor corner

The `frontend` rows ask for 300 to 400 mVppd at the slicer input at 100 µApp and at least 3 kΩ of transimpedance
at every corner at −40 and 85 °C. The previous stage held its limited swing with a replica of I·R, so its small-signal
gain was gm/Id times a fixed voltage. In the CI run of 8f29b7b it read 251 mVppd and 2.93 kΩ at tt 85 °C, and 179 mVppd
and 1.92 kΩ at fast 85 °C.

Most runs below were made outside signoff in scratch decks. Each deck is the `frontend` bench's circuit (photodiode
fixture, the TIA's extraction, S2D, three LA stages, DCOC, slicers as the load), with the same kit corner files that
signoff writes for tt, slow and fast, at −40 and 85 °C (the six conditions of the rows). Two decks were used. The
first takes the operating point and an `.ac` at 100 MHz and prints each block's gain. The second is the `frontend`
deck itself. The `la` bench's circuit was run the same way. Mismatch runs switched the kit's mismatch on at tt with
seeds 11 onwards and read the `.ac` deck. All runs are on the schematics.

First, the gain breakdown of the previous cell. From the TIA through the S2D the front end gives 1903 Ω (fast 85 °C)
to 3040 Ω (slow −40 °C). It falls about 13 % from −40 to 85 °C at every corner, and about in proportion to the
resistor corner. One LA stage gave 1.00 (fast 85 °C) to 1.32 (fast −40 °C).

## Attempt 1: the tail current servoed to hold gm·R

A quarter-size replica of the pair sees a fixed input step dv, made by a reference current through a string of
high_po units. An error amplifier sets the tails until the replica's output step equals (I1 + Ic)·R2, where R2 is a
string of the same units, I1 a copy of the reference current, and Ic a current (vdd − Vgs)/R. The first part of
the reference is a ratio of like resistors. The second part doesn't follow the resistor corner, which takes back
gain where the TIA is strong (high resistors, low supply).

The gain was held. With a 24 µm pair the transimpedance spread over the six conditions fell to 3.71 to 4.44 kΩ. But
the tail current that holds gm follows 1/(gm/Id), so the limited swing did too: 305 to 540 mVppd with a 12 µm pair
(`la` circuit). Cold, the stage ran near its own limit, and the slicer-input swing was 190 to 278 mVppd.

Two faults were found on the way.
- The loop had a second operating point. With the tail at its largest, the replica's outputs sat near 0.7 V, the
  error amplifier's inputs were below threshold, and its pull-up held the tail on.
- An NMOS-input error amplifier with a PMOS mirror had no headroom, because PMOS |Vth| is 1.1 V at −40 °C.

Not kept.

## Attempt 2: swing loop on the tail, gain loop on a triode degeneration device

The existing I·R replica kept the limited swing. An NMOS in triode between split tails was the degeneration, and a
gain replica set its gate. The device sits at the pair's source, 0.77 V above the substrate at tt −40 °C. There its
threshold is 0.89 V with body effect, so even with its gate at vdd it was 500 Ω or more. The stage gain stayed at 0.3
to 0.8 at every condition with the gate at the rail. Not kept.

## Attempt 3: a narrow and a wide pair on one load

Both pairs drive the same loads from tails of their own. The swing loop sets the sum of the two tails, because its
eighth-size copy of the total is split into a diode for the narrow tail less a unit mirrored from the wide one. The
gain loop moves current into the wide pair, whose gm/Id is about twice the narrow pair's. The limited swing is then
I·R alone, and the gain is set by the split, so both hold.

First cut (quarter-size replica, dv 68 mV):
- limited swing 451 to 496 mVppd at the six conditions;
- transimpedance 3.84 to 4.60 kΩ;
- slicer-input swing 270 to 296 mVppd, short of 300.

With 12.5 % more gain reference, the swing read 322 to 374 mVppd. But twelve mismatch samples at tt gave stage
gains of 0.87 to 2.14. Three things caused it:
- the error amplifier's inputs were shifted by sink currents through 70 kΩ, so a few per cent of sink mismatch gave
  tens of millivolts;
- the quarter-size replica's offset was a large part of dv;
- the replica's gain at dv is a large-signal gain, so any error moves the wide pair's share more than the
  small-signal gain needs.

The kept cell fixes these as follows:
- only 40 kΩ of shift, on both inputs;
- long sinks (3.36/8 µm) and a 16/4 µm error pair;
- a half-size replica and dv of 172 mV (18 units, 6.5 µA);
- a twin load for Ic on the replica's other output.

The gain reference was set to 12/18 of dv plus Ic. Over 30 mismatch samples at tt (seeds 11 to 40) the kept cell's
stage gain has 6.9 % rms and the transimpedance 4.21 to 7.16 kΩ. The previous cell had 3.4 % over the same seeds. A
version with 13 units and Ic from an xhigh_po resistor had 5.1 %. The kept cell uses high_po for Ic, because ngspice
applies no temperature coefficient to the kit's xhigh_po. The spread is not a row and is not held to any budget.
Mismatch runs were not made at slow or fast.

The `frontend`, `la`, `post` and `model` figures of the kept cell are in the datasheet with their runs. In the scratch
runs the kept cell gave the following at the six conditions:
- slicer-input swing 320 to 356 mVppd;
- transimpedance 4.76 to 6.68 kΩ;
- 69 to 99 mVppd at 15 µApp;
- spread with cal = 1 of 3.29 mV at most (slow −40 °C), against 4 mV.
The chain compresses more than before, because it now has more gain ahead of the same limited swing.
