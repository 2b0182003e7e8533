# Layout primitives
