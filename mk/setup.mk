# Python packages that the unit tests and the measurement scripts import, installed once

SETUP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SETUP_STAMP := $(SETUP_ROOT)/build/python-packages.stamp

.PHONY: python-packages

python-packages: $(SETUP_STAMP)

$(SETUP_STAMP):
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	$(PYTHON) -c "import numpy, pytest"
	mkdir -p $(dir $@) && touch $@
