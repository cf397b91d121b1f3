"""BagGear Colpitts PLL scripts."""
