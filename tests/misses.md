# Test misses

A test that the generator fails stays in the suite, marked `xfail(strict=True)` with its reason, and is listed here with what fails and why. It is reported as XFAIL while the fault is there, and the suite fails as XPASS once the fault has been mended. Then remove the mark and the row.

No test is marked as a miss at present.

| test | what fails | why |
|---|---|---|
