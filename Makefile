ROCSA := tclsh bin/rocsa

.PHONY: all setup characterisation size schematic benches layout spacing verify test tcltest signoff clean

all: setup characterisation size schematic benches layout

# installs the Debian packages that are missing (never upgrading one) and checks every tool
setup:
	bin/setup

# the committed table is written by a plain `rocsa characterise`; sign-off compares it with this one
characterisation: setup
	$(ROCSA) characterise --out build/characterisation

# the committed sizing is written by `rocsa size specs/ppa5g.tcl`; sign-off compares it with this one
size: setup
	$(ROCSA) size specs/ppa5g.tcl --out build/size

schematic: setup
	$(ROCSA) schematic

benches: setup schematic
	$(ROCSA) benches

layout: setup schematic
	$(ROCSA) layout
	$(ROCSA) wiring

# the sign-off runs even when a Tcl test fails, so that one run shows both; verify comes after
# it because it reads the extracted netlist that the sign-off writes
test: setup
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(ROCSA) spacing || status=1; \
	signoff run signoff/ppa5g.toml || status=1; \
	$(ROCSA) verify || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

tcltest: setup
	tclsh tests/all.tcl

spacing: setup
	$(ROCSA) spacing

verify: setup
	$(ROCSA) verify

signoff: setup
	signoff run signoff/ppa5g.toml

clean:
	rm -rf build
