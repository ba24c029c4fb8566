$generated

Mismatch of the filter cell
===========================

The specification samples mismatch with 40 fixed seeds at tt, ss_hot and ff_cold. This study runs the same
sampled rows with more seeds, so that the spreads and the yield come with a smaller sampling error (a sigma from
300 samples has a relative error of about 4%, against 11% from 40). Every figure below comes from $run, on the
extracted filter cell. The statistic column is signoff's own figure for the row. Mean, least and greatest are
taken over the samples, from each run's log.

$table

No sample of the pattern is incorrect at any of the three corners. The spreads are close to those of the sign-off
run's 40 samples. The mean over the samples of each spread row lies close to the same testbench's run without
mismatch at that corner, which the same study makes for the rows that hold at every corner:

$centres

The comparator's mean offset of about 8 mV to 14 mV is systematic. The layout adds more wiring to vcap than to the
replica node, so the kick of the pair's power-up moves vcap less, and vcap needs a higher level to trip
(doc/design.rst, Comparator).

A sample is one draw of the kit's mismatch models with a fixed seed, and signoff numbers the seeds the same way
in every run, so the sign-off run's 40 samples are the first 40 here. Samples 1, 2, 3, 17 and 40 of the window at
tt read the same dt_us (98.3063 us, 95.9991 us, 99.8444 us, 97.757 us and 102.151 us) in this study and in
``signoff run signoff/filter_cell.toml`` at commit 94d27cc on 2026-12-22, whose window testbench was the same.

The histograms show each spread row's figure at the three corners.

$plots
