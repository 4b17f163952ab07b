"""bomcellsizer, the sizing tool of the current-mode ADC stage and its bias generator."""
