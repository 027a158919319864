* The cells of bench supply
