SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/canceller.toml

.PHONY: all check test signoff cancel characterise pending clean

all: check

# the project's own tests, then sign-off on every configuration; the open items are
# printed whatever the verdict
check: test
	@$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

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

# the canceller alone against the duplexer leakage at tt, at the codes given, for
# choosing codes: make characterise CODES="att 0 cc 7 cb 26 quad 3 fine 11 shift 2 dn 0"
characterise:
	CANCEL_ALONE=1 CANCEL_CODES="$(CODES)" $(SIGNOFF) sim $(CONFIG) cancel --corner tt --out build/characterise

clean:
	rm -rf build
