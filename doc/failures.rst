Design failures
===============

Each failure met while building the circuit, with its cause and the fix that stands.

Buffer
------

Sink headroom with a minimum-length follower
   *Symptom:* 58 mV of sink drain margin at ss_cold with 0.30 V per tank side.
   *Cause:* the 0.13 um follower's higher threshold, with body effect, holds its source low.
   *Fix:* followers at L = 0.25 um and W = 160 um, which gives 128 mV of margin at ss_cold.

Sink switch drop
   *Symptom:* a 360 um series switch dropped 27 mV at the negative output peak, over the 15 mV
   the plan allows.
   *Cause:* the switch source sits on the sink drain, so its gate drive is only about 0.75 V.
   *Fix:* a 640 um switch, 14.5 mV at tt and 14.8 mV at ss_cold.

NBIAS step at key-on
   *Symptom:* NBIAS rose 7.9 mV at the key edge, and the tail mirror current rose 7% and took
   about 100 ns to settle.
   *Cause:* the sink drains jump from 0 to about 0.6 V and push about 0.15 pC into the NBIAS
   decoupling through the gate-drain overlap and channel charge.
   *Fix:* 120 fF of cap_cmim from the inverted key to NBIAS takes the same charge back out. The
   remaining step in the mirror is 1.2% at tt and 3.3% at ff_hot.

Measurements
------------

Stop time of a keyed buffer
   *Symptom:* the stop time could not be measured in 2 of 10 mismatch samples ("already below
   10% at the key edge").
   *Cause:* the keyed buffer silences the output within one envelope window (one carrier
   period), and the search began at the first envelope sample after the edge.
   *Fix:* the search starts at the last envelope sample before the edge and interpolates to the
   first one below 10%.

Tail overshoot read at the coil tap
   *Symptom:* the tail overshoot read 33% to 40% at the key edge, while the mirror device itself
   stepped about 1%.
   *Cause:* the coil tap current carries the tank's own start-up and the kick's charge as well as
   the tail current.
   *Fix:* the burst bench reads the tail current in the mirror device.
