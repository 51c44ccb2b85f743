# Two layout builds at once: the kit's PCell loader lost its own file

**Failure.** A CI run of 3ec108b ended SIGNOFF FAIL on faults: the build of
power_mirror_ratio stopped with `FileNotFoundError: '/tmp/via_stack_code_pre.py'`
from the kit's `sg13g2_pycell_lib/__init__.py`. The same commit's layout script had
built that cell without fault in the run before.

**Cause.** When KLayout loads the kit's PCell library, the loader writes each
preprocessed module to `<temp folder>/<module>_pre.py`, imports it and deletes it.
The name is fixed, so two KLayout processes started together share it, and one
deletes the file the other is about to import. The fault runs build the GDS of
driver_cn_uncrossed and power_mirror_ratio side by side, so they can meet. Started
in pairs with the shared `/tmp` (driver_core and power_core together), one
of six pairs failed the same way.

**Fix.** The Makefile's GDS rule gives each KLayout a temp folder of its own under
build/tmp (`TMPDIR`, which Python's `tempfile` reads) and removes it afterwards.
Three runs of `make -B -j4` building both cores together then gave both GDS each time,
with no missing file. The layout and the kit are unchanged.
