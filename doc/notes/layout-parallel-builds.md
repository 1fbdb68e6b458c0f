# Two fault builds of the layout removed each other's files

The first CI run with the planted faults failed the faults check on ref_unit_short: its `make layout` stopped
with FileNotFoundError for /tmp/via_stack_code_pre.py inside the kit's PCell library. That library writes
preprocessed copies of its modules under fixed names in the temporary folder and deletes them after import,
and signoff built the R_E and R_REF fault copies at the same time, so one build deleted the other's file.
`make layout` now gives each build its own temporary folder (build/tmp of its copy), and the next CI run on a
clean clone caught all three circuit faults.
