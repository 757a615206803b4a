"""Layout checks that read GDS through klayout.db."""
