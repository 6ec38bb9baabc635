* ff_cold
