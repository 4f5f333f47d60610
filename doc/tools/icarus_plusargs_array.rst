Icarus and plusargs into an array
=================================

The track model's first cut read each point of its resistance table with
``$value$plusargs($sformatf("path_ohm_%0d=%%f", index), path_ohm[index])``. Icarus 13 stops at run
time with "$value$plusargs's second argument must be a variable, found a vpiMemoryWord". Each point
is now read into a plain real and copied into the array.
