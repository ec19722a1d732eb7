# Run harness: a recovered "singular matrix" counted as a failure

ngspice warns "singular matrix: check node ..." during gmin stepping and then goes on to converge. The run harness failed every such run, which stopped decks with held nodes and the bias's floor filter node.

Fix: the harness no longer matches that warning. A run whose operating point really fails still stops with "Timestep too small" or "simulation(s) aborted", which it matches.
