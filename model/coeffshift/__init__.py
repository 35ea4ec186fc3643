# ------------------------------------------------------------------------------
# __init__.py : coeffshift budget model and extractors
# ------------------------------------------------------------------------------
"""Budget model of the coeffshift receiver, and the extractors of its benches.

Entry points: `python3 -m coeffshift.train` (training on the model, codes
and figures), `python3 -m coeffshift.blockrun` (block runs to model inputs)
and `python3 -m coeffshift.measure` (bit comparison, margin and energy).
"""
