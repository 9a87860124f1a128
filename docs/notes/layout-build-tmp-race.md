# Layout builds at once: the kit's pycell library and /tmp

## What was seen

A `.ci/run` on a clean clone of 49f477f failed in cusp-gain-core's faults check: the
build of the planted layout_vg_via fault (`make layout` on a patched copy) stopped with
`FileNotFoundError: /tmp/bondpad_code_pre.py` from the kit's pycell library, so the
fault was not judged. The same commit's circuit had passed the same check in the CI run
of dc4a6d6.

## Cause

As klayout starts, the kit's pycell library preprocesses each cell module into
`<tempdir>/<module>_pre.py`, imports it and removes it. signoff builds the two planted
layout faults at the same time, so one build could remove the file that the other was
about to import. Three `make layout` runs at once on clean clones reproduced it: one of
the three failed.

## Fix

`make layout` gives each klayout run its own TMPDIR (a fresh `mktemp -d`, removed
afterwards), which the library's `tempfile.gettempdir()` follows. Ten `make layout` runs
at once (four, then six) all wrote the core.
