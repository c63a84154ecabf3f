POPULATION := build/population
POPULATION_RUNS ?= 10
POPULATION_DRAWS ?= 10000
POPULATION_SEED ?= 1
POPULATION_CORES ?= 3

.PHONY: population

# transistor samples of the model bench give the unit spread, then the long population runs through the model
population: build
	signoff sim signoff/idac.toml model --corner typical --samples $(POPULATION_RUNS) -j $(POPULATION_CORES) \
	  --out $(POPULATION)/runs
	python3 model/population.py --runs $(POPULATION)/runs/spec/model --draws $(POPULATION_DRAWS) \
	  --seed $(POPULATION_SEED) --out $(POPULATION)
