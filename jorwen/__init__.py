"""Jorwen wake-up receiver: production trim, benches and bit decision."""
