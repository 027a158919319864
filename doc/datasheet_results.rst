The results table has not been generated yet. ``make datasheet-table`` writes it here from the sign-offs in ``build/signoff`` once a sign-off of both configurations has run with every row of ``signoff/ingamp.toml``, including the datasheet benches.
