# caybiastune build

KITS := sky130 sg13g2
PYTHON := .venv/bin/python
CAYBIASTUNE := .venv/bin/caybiastune
RENDERED := $(KITS)

.PHONY: all netlists layout guesses update test signoff clean

# Build every netlist and layout from source
all: netlists layout guesses

# Render the netlists into build/ for the rebuilt check
netlists:
	@for kit in $(RENDERED); do $(CAYBIASTUNE) netlist $$kit --out build || exit 1; done

# Write the nominal node voltages that the gmfix runs start from
guesses:
	@for kit in $(KITS); do $(CAYBIASTUNE) guesses $$kit || exit 1; done

# Draw the SKY130 layouts with Magic
layout:
	$(PYTHON) -m caybiastune.layout sky130

# Render the committed netlists after a change of design file or template
update:
	@for kit in $(RENDERED); do $(CAYBIASTUNE) netlist $$kit || exit 1; done

# Run the tests, then the sign-off
test:
	$(PYTHON) -m pytest -q
	@for kit in $(KITS); do echo "make: signing off $$kit"; signoff run signoff/cbt_$$kit.toml -j 4 || exit 1; done

clean:
	rm -rf build
