Attempt patch that no longer applied
====================================

The skew control attempt (``benches/attempts/skew_legs.patch``) was made
against revision da8988b. Its last hunk appends functions at the end of
``model/damtap/line_mismatch.py``, and the averaging-ring attempt's branch,
merged beside it, appended the sweep's functions there too. With
``--fuzz=0`` the hunk no longer found its context, so ``make attempt
ATTEMPT=skew_legs`` would have stopped on the merged tree (found by a dry
run of every patch after the merges).

The patch was made again against the merged tree with the same changes,
and its header says which revision the recorded run used. Its own tests
and those of the line mismatch module passed on the patched copy (62
tests). ``tests/test_attempts.py`` now dry-runs every patch of
``benches/attempts`` against the tree, so a later change that breaks one
fails pytest.

A patch no longer has to fit the current tree. Each header names the
revision that its recorded run used (``Ran on revision ...``), and where
the diff was made again on a later tree, that revision too. ``make
attempt`` applies the patch to a copy of that revision (``git archive``),
and ``tests/test_attempts.py`` dry-runs each patch against the tree of its
own revision, so a later change of the design leaves the recorded attempts
as they ran.
