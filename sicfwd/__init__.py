"""sicfwd: route models, lane benches and measurements for the sicfwd die-to-die lane."""
