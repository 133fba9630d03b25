SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/canceller.toml

.PHONY: all check test signoff cancel pending clean

all: check

# the project's own tests, then sign-off on every configuration
check: test signoff pending

test:
	$(TCLSH) tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# transistor cancellation of the duplexer leakage at tt
cancel:
	$(SIGNOFF) sim $(CONFIG) cancel --corner tt

clean:
	rm -rf build
