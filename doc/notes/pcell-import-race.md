# Two layout builds at once raced in the kit's PCell import

**Seen.** In .ci/run on a clean clone at commit d200dea, `signoff run signoff/erramp.toml` built the two planted faults side by side. One build of scripts/layout_erramp.py stopped in `import sg13g2_pycell_lib` with `FileNotFoundError: /tmp/bondpad_code_pre.py`, so the fault erramp_load_tenfold counted as an error and the run ended SIGNOFF FAIL after 1 min 47 s.

**Cause.** The kit's PCell library writes each preprocessed module under a fixed name in the temporary folder, imports it and removes it. Two processes importing it at once remove each other's files.

**Fix.** load_pcells() in scripts/layout_erramp.py points Python's temporary folder at a private folder for the import and removes it afterwards. Three builds started together all wrote the layout (run by hand at commit f210ad2).
