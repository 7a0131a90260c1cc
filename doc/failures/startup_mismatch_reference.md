# Start-up bench compared against a second instance

The startup bench used to compare the ramped bias cell with a second copy of the cell held in its working
state on a steady supply. With mismatch sampling on, each copy draws its own mismatch, so the two differ by
the cell's own current spread. In the first `make crossings` run (two mismatch samples at each crossing) the
settled error read 4.9 to 16.3% and t90 read 40 us, the end of the run, in one sample at ff_hot_low and one
at ff_hot_wcs: the ramped cell had settled about 10% below the other copy and never reached 90% of that
copy's current. The cell had started in every sample; the bench compared two different circuits.

The bench now has one instance. Its working currents are the operating point of that same instance on the
steady supply (the ramp source carries the full supply as its dc value), with the mirror gate set into
conduction and the start-up idle as the operating point starts, so the working state is found whether or not
the start-up circuit works. The transient then ramps the same instance from 0 V. Run with
`signoff sim benches/crossings.toml startup --corner ff_hot_low,ff_hot_wcs --samples 2`, the settled error is
below 0.0002% and t90 2.3 to 4.0 us in all samples, and with the planted start-up fault at tt the ramped
cell still stays at 0.1 nA and both rows fail.
