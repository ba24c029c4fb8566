$generated

Mismatch of the filter cell
===========================

The specification samples mismatch with 40 fixed seeds at tt, ss_hot and ff_cold. This study runs the same
sampled rows with more seeds, so that the spreads and the yield come with a smaller sampling error (a sigma from
300 samples has a relative error of about 4%, against 11% from 40). Every figure below comes from $run, on the
extracted filter cell. The statistic column is signoff's own figure for the row. Mean, least and greatest are
taken over the samples, from each run's log.

$table

A sample is one draw of the kit's mismatch models with a fixed seed. The first seeds are those of the sign-off
run, so its 40 samples are the first 40 here.

$plots
