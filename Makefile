# suture-lna: simulation, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/lna.toml

.PHONY: all typical check test-measurement signoff pending lock clean

all: typical

# the main figures at tt
typical:
	$(SIM) ac --corner tt
	$(SIM) noise --corner tt
	$(SIM) two_tone --corner tt

check: test-measurement signoff pending

test-measurement:
	tclsh tests/test_iip3.tcl
	tclsh tests/test_re_sweep.tcl

# every configuration, whole; a FAIL or ERROR stops make
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	signoff lock

clean:
	rm -rf build spec
