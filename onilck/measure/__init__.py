"""The decks that measure the model's parameters, one module a measured quantity (onilck/params.py
assembles them)."""
