# measurement scripts
UNIT_TESTS += python-tests
.PHONY: python-tests
python-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

