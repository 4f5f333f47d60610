Switch sizing
=============

Every bit of the DAC has its own track switch (cell ``tgate``) between the driver output and the
bit's bottom plate, and its own reference switch (cell ``dac_switch``) that puts the bottom plate on
vrefp or vrefn during conversion. The top plate goes to vcm through one more ``tgate`` driven by
``sample``. All figures below are from the schematic, run as ``signoff sim signoff/atisar.toml ron
--corner CORNER``, and each table names its corner.

Track switch
------------

The track switch is a transmission gate of sg13_lv devices. Its NMOS body is on vss and its PMOS body
is on vdd. Neither side of a track switch is a fixed source, and a PMOS well tied to one side would
forward-bias the junction on the other side by up to 0.6 V during hold (driver output at 0.3 V with the
bottom plate on vrefp at 0.9 V), which leaks at 85 C.

The lengths use the reverse short-channel effect of the kit's lv devices, whose threshold falls with
length (NMOS 0.50 V at 0.13 um and 0.20 V at 10 um, PMOS -0.47 V and -0.36 V, SG13G2 Process
Specification, section 2). At mid-span a minimum-length NMOS barely conducts at the sizing corner,
while at 0.3 um its resistance per width is eight times lower. From 0.3 to 0.5 um the resistance at
mid-span falls by another 12%, but the gate capacitance grows in proportion to the length and the
resistance at the bottom of the span rises by a third, so the NMOS is drawn at 0.3 um. The PMOS
carries the top of the span, where the minimum length is best, and stays at 0.13 um. It is twice as
wide as the NMOS, which balances the peak resistance against the capacitance that a wider PMOS adds.

.. list-table:: On-resistance times width in kOhm um, single devices 10 um wide (ron, ss_1v14_m40)
   :header-rows: 1

   * - L (um)
     - NMOS at 0.3 V
     - NMOS at 0.6 V
     - PMOS at 0.6 V
     - PMOS at 0.9 V
   * - 0.13
     - 1.71
     - 100.4
     - 84.0
     - 4.16
   * - 0.2
     - 1.52
     - 22.4
     - 53.1
     - 5.64
   * - 0.3
     - 1.67
     - 12.4
     - 53.7
     - 7.49
   * - 0.5
     - 2.22
     - 10.9
     - 67.0
     - 11.1
   * - 1.0
     - 3.76
     - 14.1
     - 108.9
     - 20.4

Widths scale with the bit's weight, so every bit has the same R C. The three smallest bits stop at the
minimum width and settle faster than the rest. Fingers are at most 4 um wide. The gate drive ``wd``
scales with the weight from 4 um at the MSB down to 0.3 um.

.. list-table:: Track switch sizes per bit (L 0.3 um NMOS, 0.13 um PMOS)
   :header-rows: 1

   * - Bit
     - wn (um)
     - wp (um)
     - wd (um)
   * - 9
     - 64
     - 128
     - 4
   * - 8
     - 32
     - 64
     - 2
   * - 7
     - 16
     - 32
     - 1
   * - 6
     - 8
     - 16
     - 0.5
   * - 5
     - 4
     - 8
     - 0.3
   * - 4 to 0
     - 2, 1, 0.5, 0.25, 0.15
     - 4, 2, 1, 0.5, 0.3
     - 0.3

The whole bank, all ten bits in parallel as the driver sees it, holds 127.9 um of NMOS and 255.8 um of
PMOS.

On-resistance sweep
-------------------

The bench holds 1 mV across the bank with both sides at the signal voltage. The peak lies near 0.63 V,
where both halves are weakest.

.. list-table:: Track switch bank, on-resistance in Ohm (ron)
   :header-rows: 1

   * - Signal (V)
     - ss_1v14_m40
     - tt_1v20_27
     - ff_1v26_85
   * - 0.30
     - 13.4
     - 12.8
     - 13.3
   * - 0.35
     - 16.0
     - 14.3
     - 14.2
   * - 0.40
     - 19.8
     - 16.2
     - 15.2
   * - 0.45
     - 25.8
     - 18.7
     - 15.8
   * - 0.50
     - 35.9
     - 21.4
     - 16.0
   * - 0.55
     - 54.4
     - 23.6
     - 15.8
   * - 0.60
     - 80.3
     - 24.7
     - 15.3
   * - 0.65
     - 81.3
     - 24.4
     - 14.6
   * - 0.70
     - 55.4
     - 23.1
     - 13.9
   * - 0.75
     - 36.1
     - 20.9
     - 13.0
   * - 0.80
     - 25.8
     - 18.4
     - 12.2
   * - 0.85
     - 19.9
     - 15.8
     - 11.4
   * - 0.90
     - 16.2
     - 13.7
     - 10.6

At the sizing corner the bank is 80.3 Ohm at 0.6 V against the target of 140 Ohm and the stretch aim of
85 Ohm. Its peak of 86.1 Ohm at 0.63 V lies 1% above the stretch aim.

.. list-table:: Figures of bench ron
   :header-rows: 1

   * - Figure
     - ss_1v14_m40
     - tt_1v20_27
     - ff_1v26_85
   * - tgate_0v3_ohm
     - 13.4
     - 12.8
     - 13.3
   * - tgate_0v6_ohm
     - 80.3
     - 24.7
     - 15.3
   * - tgate_0v9_ohm
     - 16.2
     - 13.7
     - 10.6
   * - tgate_max_ohm
     - 86.1
     - 24.7
     - 16.0
   * - top_0v6_ohm
     - 159.3
     - 49.2
     - 30.6
   * - path_0v6_ohm (bank and top-plate switch in series)
     - 239.6
     - 73.9
     - 46.0
   * - tgate_cout_on_ff
     - 350
     - 393
     - 411
   * - tgate_cbottom_on_ff
     - 349
     - 392
     - 410
   * - tgate_cout_off_ff
     - 215
     - 211
     - 208
   * - tgate_cbottom_off_ff
     - 214
     - 211
     - 207
   * - top_ctop_off_ff
     - 101.9
     - 100.4
     - 98.9
   * - top_leak_na
     - 0.002
     - 0.015
     - 0.52

The capacitances are taken at 0.6 V and 1 MHz with one side driven and the other held. In track the
driver sees the ``on`` figure of the out side plus the DAC behind the switches, and in hold the ``off``
figure alone.

Two crossings of the specification's ranges were run once with ``--at``. At ss_1v14_m40 with 85 C the
bank is 44.5 Ohm at 0.6 V (peak 44.6 Ohm) and the series path 133.2 Ohm. At ff_1v26_85 with 1.14 V the
bank is 18.5 Ohm (peak 19.8 Ohm) and the top-plate leakage 0.39 nA. Cold is the worst case for the bank.

Top-plate switch
----------------

The top-plate switch is one ``tgate`` of a quarter of the MSB's size (wn 16 um, wp 32 um) between the
top plate and vcm. It always opens at vcm, so its resistance adds a constant delay to tracking and no
distortion, and its charge is the only one that is sampled. That charge divides between vcm and the
top plate, whose path to ground runs through the DAC and the track path, and the track path's R_on
peaks at mid-span. At the MSB's size the top plate's step therefore moved with the sampled value by
about 0.55 mV between mid-span and either end at every corner, a bow of about an LSB in the code.
Carried into the model as a parabola in the sampled value, it took the SNDR at ss_1v14_m40 from 56.05
to 53.48 dB. At a quarter of the size the turn of top_step.sp at ss_1v14_m40 reads -1.359, -1.376 and
-1.397 mV at 0.84, 0.65 and 0.34 V, flat within the deck's resolution, against -7.22, -6.65 and
-7.26 mV before (both from top_step.sp at the three levels of the model bench, on the design with the
class-AB driver). The figures of the ron bench above are for the MSB-sized switch.

Reference switch
----------------

The PMOS to vrefp and the NMOS to vrefn are minimum length. The MSB has a 24 um PMOS and a 10 um NMOS,
scaled with the weight down to the minimum width, sized for an R C of each bit near 0.2 ns at the
sizing corner. The NMOS needs less width because it has 0.84 V of gate drive at vrefn.

Gate timing
-----------

Each cell buffers its logic inputs through its own inverters. On the rising edge of ``track`` the
track switch's gates follow after five and six stages, one of them at L 0.5 um, while the reference
switch's gate follows after two or three. On the falling edge the track switch opens after three and
four stages and the reference gate closes only after six or seven, through a chain with three stages at
L 0.5 um. While ``track`` is high both reference switches are off whatever the bit.

The bench measures both edges for bits 9 and 0, each with its own plate and with the bit high and low,
as the time between the gate crossings at vdd/2. The figure is the smallest of the four cases.

.. list-table:: Break-before-make margins in ps (ron)
   :header-rows: 1

   * - Figure
     - ss_1v14_m40
     - tt_1v20_27
     - ff_1v26_85
   * - break_rise_ps (reference switch open before the track switch closes)
     - 82
     - 71
     - 60
   * - break_fall_ps (track switch open before a reference switch closes)
     - 295
     - 298
     - 300

The DAC samples on its bottom plates: ``sample`` falls first and opens the top plate, and ``track``
falls half a clock later. The bottom plates then take the pattern on b9 to b0, and a high bit puts its
bottom plate on vrefp.
