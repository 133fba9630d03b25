SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/canceller.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff cancel cancel-harsh characterise pending clean

all: check

# the project's own tests, then sign-off on every configuration; the open items are
# printed whatever the verdict
check: test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test:
	$(TCLSH) tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# transistor cancellation of the duplexer leakage at tt
cancel:
	$(SIGNOFF) sim $(CONFIG) cancel --corner tt

# the same on the harsher duplexer, whose rx port is near a short in the tx band, at the
# strongest gain with the tt shape codes
HARSH_CODES ?= att 0 cc 7 cb 26 quad 3 fine 11 shift 2 dn 0
cancel-harsh:
	CANCEL_DUPLEXER=tests/cases/duplexer_shunt_port.spice CANCEL_CODES="$(HARSH_CODES)" \
	$(SIGNOFF) sim $(CONFIG) cancel --corner tt --out build/cancel_harsh

# the canceller alone against the duplexer leakage at tt, at the codes given, for
# choosing codes: make characterise CODES="att 0 cc 7 cb 26 quad 3 fine 11 shift 2 dn 0"
characterise:
	CANCEL_ALONE=1 CANCEL_CODES="$(CODES)" $(SIGNOFF) sim $(CONFIG) cancel --corner tt --out build/characterise

clean:
	rm -rf build
