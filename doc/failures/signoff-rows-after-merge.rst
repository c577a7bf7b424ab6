Dropped rows restored by a merge
================================

The DC write-one bench was dropped with its two rows, but a merge of the
read path work, whose conflict in ``signoff/ammportfile.toml`` was settled
by taking that branch's side below the read headroom row, brought the two
rows back without their bench. ``signoff validate`` reads keys only and
passed. signoff fails a row whose bench is missing, so run C10 of
``doc/run_log.rst`` would have ended SIGNOFF FAIL on them.

Cause
-----

The conflict was settled by position in the file, not row by row, and no
check compared each row's figure with the benches of the configuration
before the clean-clone run.

Fix
---

The two rows are removed (commit 512eac8), and every row's figure was
checked against the configuration's benches with a short script before
the stop. The configuration after the fix has not had a whole run.
