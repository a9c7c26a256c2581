"""pucker-bias: measurement drivers for the self-biased 10 uA reference (loop-break, trim, model)."""
