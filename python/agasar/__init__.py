"""agasar converter measurements and production procedures."""
