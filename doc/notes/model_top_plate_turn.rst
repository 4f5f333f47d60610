Model offset at the top plate
=============================

The model's first cut took the top plate's step from a deck that sampled once and then put two
fixed patterns on the bottom plates with the comparator idle (3.95 mV at the top plate, attenuation
0.928), and the comparator's offset from the comparator bench (-0.03 mV). At tt_1v20_27 it gave
codes 999, 858, 717, 575, 434, 293, 152 and 11 for the conversion bench's eight levels, 4 to 5 LSB
below the transistors' 1003, 862, 720, 579, 438, 297, 157 and 16 (sign-off run of d968a3d).

A transient of the channel converting at tt_1v20_27, run outside the benches with the top plate and
every bit line saved, showed the comparator deciding low with the top plate 1.8 mV above vcm and high
from 2.4 mV. When clkc rises the floating plate dips by about 2 mV while the comparator integrates,
and vcm's 50 Ohm restores inn at once, so the turn moves by about +2 mV. The comparator bench's
plate is a lone capacitor to ground, where the compensating capacitors of the comparator leave an
offset near zero. The step and the turn only act together, so the model takes the turn from the
channel itself. top_step.sp converts with the real controller, and the last decisions of each
conversion bracket the difference between pattern and sampled value at which the decision turns.
The model's comparator turns at zero and its top-plate step puts the turn there.

Further runs found three more terms, each from transients of the conversion bench's deck at
ss_1v14_m40 and ff_1v26_85 with every decision recorded, run outside the benches.

- The turn falls by about 1 mV per volt of sampled value (1.3 mV/V at ff_1v26_85). The dummy unit
  holds vrefn while the other 1023 sample, so the sampled value reaches the pattern with a gain of
  1023/1024. The model's DAC carries that term.
- The first conversion after reset turns 0.3 to 0.6 mV away from those that follow, at every
  corner. At ss_1v14_m40 the bench's dummy conversion gave -6.5 mV against -7.1 mV on average for
  the seven after it (both taken back to the dummy's share).
- A decision near the turn in the MSB's cycle sees the DAC 0.3 mV short of settled, so a deck at
  mid-span, where the MSB decides near the turn, brackets a biased turn.

top_step.sp therefore runs a dummy conversion and three conversions a third of an LSB apart at
0.27 V, where the code (about 612) is away from the major carries, and the model takes the mean of
their turns. The turn still moves by up to 0.5 mV from one conversion to the next with the history
of the conversion, which the model does not carry, and that is the largest single term in its
agreement with the transistors.

.. list-table:: Ways of taking the turn, against the transistors of the same corner
   :header-rows: 1
   :widths: 40 30 30

   * - Turn from
     - Largest code difference
     - Run
   * - comparator bench and a static top-plate deck
     - 5 LSB at tt_1v20_27
     - model run of the first cut, outside the benches
   * - two conversions half an LSB apart at mid-span, no dummy unit term
     - 1 LSB at tt_1v20_27, 2 LSB at ss_1v14_m40 and ff_1v26_85
     - signoff sim of the model bench at each corner
   * - one conversion near each end, step linear in the sampled value
     - 2 LSB at tt_1v20_27
     - the same deck at 0.16 and 0.44 V, outside the benches
   * - the same as the second, with the dummy unit term in the model
     - 1 LSB at tt_1v20_27 and ff_1v26_85, 2 LSB at ss_1v14_m40
     - the second's parameters, model run again outside the benches

The turn also moves with the level. top_step.sp run at column levels of 0.175, 0.27 and 0.43 V (about
0.84, 0.66 and 0.34 V at the DAC) gave 4.81, 4.29 and 4.85 mV at ff_1v26_85, -7.22, -6.65 and
-7.26 mV at ss_1v14_m40 and -1.37, -1.79 and -1.53 mV at tt_1v20_27 (model bench runs of the
three-level deck with the class-AB driver of its note, whose output stage does not enter the
turn). Both ends differ from the middle by up to 0.6 mV, an LSB, which was the bow of the codes
against the transistors (1001 and 28 against 1003 and 30 at ff_1v26_85). The top-plate switch's
charge divides against the DAC and the track path, whose R_on peaks at mid-span. Taken into the
model as a parabola, the bow brought the agreement to 0 and 1 LSB, and took the model's SNDR at
ss_1v14_m40 from 56.05 to 53.48 dB, under the specification's 54 dB. The top-plate switch at a
quarter of the MSB's size leaves the turn flat, -1.359, -1.376 and -1.397 mV at ss_1v14_m40
(top_step.sp at the same three levels, run outside the benches), so the model keeps the parabola
and the DAC the smaller switch (the switch sizing description).

