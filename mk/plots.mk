# Datasheet plots

TCLSH       ?= tclsh
RUNDIR      ?= build/signoff/mapli/spec
MODELDIR    ?= $(RUNDIR)/model
PLOT_LABEL  ?= $(RUNDIR)
MODEL_LABEL ?= $(MODELDIR)

.PHONY: plots plot-tool

# gnuplot, installed as the Debian package gnuplot-nox (through sudo when not root) if missing
plot-tool:
	@if ! command -v gnuplot >/dev/null 2>&1; then \
	  echo "gnuplot is missing: installing gnuplot-nox"; \
	  if [ "$$(id -u)" -eq 0 ]; then sudo=; else sudo=sudo; fi; \
	  $$sudo apt-get update && \
	  $$sudo env DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y --no-install-recommends gnuplot-nox \
	    || { echo "could not install gnuplot-nox" >&2; exit 1; }; \
	  command -v gnuplot >/dev/null 2>&1 || { echo "gnuplot is still missing" >&2; exit 1; }; \
	fi

# doc/img/*.png from the run folders of one sign-off run; runs no simulation
plots: plot-tool
	$(TCLSH) scripts/plots.tcl -model '$(MODELDIR)' -label '$(PLOT_LABEL)' \
	    -modellabel '$(MODEL_LABEL)' '$(RUNDIR)'
