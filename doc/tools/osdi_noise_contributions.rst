Per-device noise totals of OSDI devices
=======================================

With a summary interval on ``.noise``, ngspice listed per-device totals for the PSP devices that
added up to 10 mV against a total of 0.25 mV. The entries named after the device alone are not the
device's noise. The entries with a generator suffix (``_idid``, ``_igig``, ``_flicker``, and for the
rppd resistors ``thermal noise``) add up to the total within 2 percent, so a breakdown uses those. Only
``onoise_total`` is used as a figure.
