Trim search read a stale f0
===========================

On the extracted core at ff_hot the trim search printed the same f0 for codes 7 and 8, and the
worst step came out at 6.5 %. The measurement of code 8 had failed, and ngspice's ``meas`` left the
previous code's value in place.

The search now sets the f0 vector to zero before each measurement, so a failed measurement reads
as zero and the search fails with that code named.
