# Cases of the post-processing tests

`fourier_out.txt` is the output of `ngspice -b fourier.sp` (generated, with the deck beside it). `fourier_garbled.txt` is the same with the THD figure made unreadable, and `fourier_missing.txt` the same without the fourier heading, both by a one-line sed.
