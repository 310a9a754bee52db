# Layout: two drawings at once in one temporary folder

The CI run of commit 45bbb79 on the project's CI machine failed: the build of the planted fault
`ota_driver_narrow` (`make netlists layout` in a copy of the project) stopped in
`layout/mdac.py` with exit status 1, so signoff counted the fault as not caught. The same
commit's drawing had passed in the main build, and the fault had been caught in the local clean
run of 458fd27.

Cause: the kit's PCell library (`sg13g2_pycell_lib`), when imported, writes each PCell module
after its preprocessor to `<temp>/<module>_pre.py`, loads it and removes it. signoff sets
`TMPDIR=/tmp` for every run and builds its fault copies side by side, and two faults
(`ota_miller_small`, `ota_driver_narrow`) redraw the MDAC. When two drawings import the library
in the same second, one removes a file that the other still reads or removes. Sixteen drawings
started at once here reproduced it: two of twelve stopped with `FileNotFoundError` on
`/tmp/bondpad_code_pre.py` and `/tmp/ptap1_code_pre.py`.

Fix: `layout/mdac.py` makes a temporary folder of its own before it imports the library, points
Python's `tempfile` at it and removes it on exit. Sixteen drawings started at once then all
finished, with the same geometry (KLayout's layout comparison; the files differ only in their
time stamps).
