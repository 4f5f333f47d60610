Headroom of the telescopic stack at the hot corner
==================================================

The open-loop bench read 57.3 dB at ff_1v26_85 against 66 dB, and still 57.8 dB after the bias
was made nearly flat over temperature. The operating point of the open-loop deck at that corner
(Vds - Vdsat from the PSP model's vsat output) showed the stack below out1 short of room:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - ff_1v26_85, first cut
     - ff_1v26_85, after the fix
   * - M2
     - input pair
     - +0.071 V
     - +0.037 V
   * - M9
     - PMOS cascode
     - +0.015 V
     - +0.008 V
   * - M11
     - NMOS cascode
     - -0.086 V
     - +0.018 V
   * - M4
     - mirror
     - -0.003 V
     - +0.016 V

The tail sits at vr4 plus the pair's Vsg, 0.78 V at that corner, and the four devices under it
need about 0.17 V each of Vdsat at 85 C, so there is almost nothing to spare. The NMOS cascodes went
from 20 um by 0.5 um to 120 um by 1 um (lower Vdsat, and twice the intrinsic gain at the same
Vdsat), the mirror from 24 um to 40 um at 2 um (Vdsat 0.25 to 0.21 V), and the replica that sets
their gate was resized to keep the mirror just above Vdsat. M6 went from 40 um to 27 um so that
out1, which equals Vgs6, sits above the NMOS stack when hot, and vpc went from 13 to 19 kOhm so that
M9 stays saturated above it. A narrower input pair raised the tail by 0.13 V but took the tail
source out of saturation at ss_1v14_m40, and was dropped.

The margins came from the open-loop deck's operating point on a copy of the schematic, run through
``signoff sim signoff/atisar.toml openloop`` at tt_1v20_27, ss_1v14_m40, ff_1v26_85 and ff_1v26_85
at 1.14 V, before Rz and M7's gate network took their last values, which do not move the operating
point. The sign-off run of the README gives 67.3 dB at ff_1v26_85 on the extracted core. The
mirror's larger gm is paid for in noise (the hot-corner noise note).
