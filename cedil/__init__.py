"""Cedil: sizing of analog blocks on the SKY130 kit from a YAML specification."""
