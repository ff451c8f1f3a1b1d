# measurement scripts
UNIT_TESTS += python-tests
.PHONY: python-tests
python-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

# Stand-in for the gate ripple row on the extracted core, which signoff cannot probe
# through moswur: the same bench on the schematic.
UNIT_TESTS += ripple-schematic
.PHONY: ripple-schematic
ripple-schematic:
	$(SIGNOFF) sim $(CONFIG) ripple_paths --schematic --out build/ripple_schematic
