# Mismatch records

The filter's Q and its test-mode tracking both depend on matched pairs, so longer fixed-seed mismatch runs
are kept as records beside the short ones that CI makes. The records are 30 samples of selftest at typical
and at slow, for the tracking error, and 30 samples of q at fast, where Q is lowest. They are too long for CI
and are made by a make target. Every sample is a fixed seed, so a record repeats exactly at the same commit.

## How it is run

```
make mismatch                        # selftest:typical selftest:slow q:fast
make mismatch MISMATCH_RUNS=q:fast   # one record
```

Each record is `signoff sim -j 2 --samples 30 --corner CORNER mismatch/cisquad.mismatch.toml BENCH`. That
configuration includes the locked limits, so the tracking rows are the specification's, and adds the own row
q_mismatch (Q within 1.6-2.4 in every sample, at fast). The raw output goes to build/records/mismatch_BENCH_CORNER.log
and the sample folders under build/records/mismatch_BENCH_CORNER/. `tools/mismatch_summary.py` reads each
sample's printed figures from its folder and writes build/records/mismatch_BENCH_CORNER.md, because signoff
prints only the spread of a mismatch run, not its samples. Failed samples are those that printed no figure,
lost one, or printed pass = 0; the rows' verdicts are signoff's own.

## q at fast

Made by `make mismatch MISMATCH_RUNS=q:fast` at commit 665a961, on the schematic with the estimated wire
loads of the drawn core and the mirror leaf. The nominal (sample-free) run gives Q = 1.734 at fast.

| figure | samples | least | mean | sigma | greatest |
|---|---|---|---|---|---|
| q | 30 | 1.6467 | 1.7468 | 0.0595 | 1.8618 |
| f0_mhz (after the AC trim) | 30 | 2.0127 | 2.0144 | 0.00088 | 2.0168 |
| iref_ua for 2.0 MHz | 30 | 10.948 | 11.891 | 0.398 | 12.443 |

Every sample meets the row (least 1.6467, sample 13), and no sample failed. The margin is thin, however. The
mean less three sigma is 1.568, under the limit of 1.6, so a fast-corner die at -3 sigma would miss. Q is
still centred low at fast. The first landing's run of the same record gave a sigma of 0.049; the cells have
changed since, and we have not split the difference between them.

## selftest at typical and slow

Not run yet. These records wait for the final amplitude control, since the present dead-zone limiter is
being replaced.
