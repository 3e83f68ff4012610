# Test inputs of the pass-chain check (tests/gate6_liberty/test_chains.py)

- `ideal_ramp_tt_025C_1v80.lib`, `ideal_ramp_ss_100C_1v60.lib`: the project's own Liberty
  files as they stood before the pass-chain check (written by
  `python -m drevslice.char.characterise` with every input an ideal ramp and the timing
  arcs of both rails of a pair), kept as fixtures: the check must find them optimistic.
- `chain_edits.py`: writes and applies the planted Liberty faults (edit scripts whose
  first line says `# deliberate test bug`), chosen from a run's entries and the
  Liberty's own numbers; the tests write them into scratch folders at run time and
  apply them to copies, never to the product.
