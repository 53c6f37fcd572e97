PYTHON ?= python3

.PHONY: install draw verify test views

install:
	$(PYTHON) -m pip install -q -e .

draw:
	zarva-lift draw all

verify: draw
	zarva-lift verify all --corners tt,ss

test:
	$(PYTHON) -m pytest -q
	zarva-lift rules check
	zarva-lift draw all
	signoff run signoff/zarva.toml

views:
	zarva-lift views
