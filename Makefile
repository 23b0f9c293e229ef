# grip-tandem: build, test and demo targets. `make test` is what CI runs (.ci/run).
PY      := build/venv/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test unit signoff demo clean

venv: $(PY)
$(PY):
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet numpy scipy matplotlib pytest

# The unit tests of the measurement code, then every configuration in signoff/, whole.
test: unit signoff

unit: $(PY)
	$(PY) -m pytest tests -q -p no:cacheprovider; rc=$$?; \
	  if [ $$rc -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; exit $$rc

signoff: $(PY)
	@status=0; \
	for c in $(RUNS); do \
	  t0=$$(date +%s); \
	  signoff run $$c > build/$$(basename $$c .toml).signoff.log 2>&1; rc=$$?; \
	  t1=$$(date +%s); \
	  tail -n 60 build/$$(basename $$c .toml).signoff.log; \
	  echo "== $$c: exit $$rc, wall time $$((t1 - t0)) s"; \
	  last=$$(tail -n 1 build/$$(basename $$c .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending:"; cat signoff/pending; \
	exit $$status

# The pair at typical: locked frequency, phase and amplitude at a few differential tunings.
demo: $(PY)
	$(PY) meas/demo.py

clean:
	rm -rf build
