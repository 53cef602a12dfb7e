# Channel model build

MODEL_CONFIG ?= signoff/channel.toml
MODEL_RUN = build/model/run
MODEL_DATA = $(MODEL_RUN)/spec/model/tt/model.json

.PHONY: model-tt model-fd-fault ptc linearity plot-setup

# Model at tt, outside CI, recorded under doc/
model-tt: setup all
	@rm -rf $(MODEL_RUN)
	@{ echo "Channel model at tt"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo; \
	  signoff sim $(MODEL_CONFIG) model --corner tt --out $(MODEL_RUN) 2>&1; \
	} | tee doc/model_tt.txt
	@test -s $(MODEL_DATA) || { echo "model run left no $(MODEL_DATA)"; exit 1; }

# Model at tt with the floating-diffusion fault, in a scratch clone, outside CI
FD_FAULT_TREE = build/model/fd_fault
model-fd-fault: setup
	@rm -rf $(FD_FAULT_TREE)
	@git clone --quiet . $(FD_FAULT_TREE)
	@git -C $(FD_FAULT_TREE) apply tests/faults/fd_cap_decimal.patch
	@$(MAKE) -s -C $(FD_FAULT_TREE) all
	@{ echo "Channel model at tt with the floating-diffusion fault (tests/faults/fd_cap_decimal.patch)"; \
	  $(call RUN_NAME,$(EXTRACTED)); \
	  echo; \
	  cd $(FD_FAULT_TREE) && signoff sim $(MODEL_CONFIG) model --corner tt --out run 2>&1; \
	  echo; echo "Figures that the model bench printed:"; \
	  grep -v "^model:" run/spec/model/tt/command.log; \
	} | tee doc/model_fd_fault.txt
	@grep -q "^conversion_gain_uv_per_e" doc/model_fd_fault.txt || { echo "the faulted model printed no conversion gain"; exit 1; }

plot-setup:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

# Photon transfer curve
ptc: model-tt plot-setup
	python3 model/plots.py ptc $(MODEL_DATA) build/model/ptc.csv doc/ptc.png

# Linearity at gains 1 and 4
linearity: model-tt plot-setup
	python3 model/plots.py linearity $(MODEL_DATA) build/model/linearity.csv doc/linearity.png

# Deliberate changes of the model's code against its tests, outside CI, recorded under doc/
.PHONY: model-mutations
model-mutations: setup
	python3 scripts/model_mutations.py
