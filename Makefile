ROCSA := tclsh bin/rocsa

.PHONY: all characterisation size schematic benches layout verify test tcltest signoff clean

all: characterisation size schematic benches layout

# the committed table is written by a plain `rocsa characterise`; sign-off compares it with this one
characterisation:
	$(ROCSA) characterise --out build/characterisation

# the committed sizing is written by `rocsa size specs/ppa5g.tcl`; sign-off compares it with this one
size:
	$(ROCSA) size specs/ppa5g.tcl --out build/size

schematic:
	$(ROCSA) schematic

benches: schematic
	$(ROCSA) benches

layout: schematic
	$(ROCSA) layout

# the sign-off runs even when a Tcl test fails, so that one run shows both
test:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(ROCSA) verify || status=1; \
	signoff run signoff/ppa5g.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

tcltest:
	tclsh tests/all.tcl

verify:
	$(ROCSA) verify

signoff:
	signoff run signoff/ppa5g.toml

clean:
	rm -rf build
