"""Product code of the vga24 macro: trim procedure, model, bench measurements and device tables."""
