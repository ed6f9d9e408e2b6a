"""Layout primitives for SKY130, drawn with klayout.db."""
