"""Cliset production and bench support code."""
