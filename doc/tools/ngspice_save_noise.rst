Noise analysis after a save list
================================

Bench comparator stopped with "no data saved for Noise analysis" when its ``.noise`` came after a
``save`` list meant for the transient. The list also limits what the noise analysis may keep, so the
noise vectors were dropped. The noise analysis now runs first, and the transient and its ``save`` list
follow.
