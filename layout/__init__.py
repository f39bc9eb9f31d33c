"""The layout of the mirror blocks: layout/mirror.py draws block A or block B from its parts here."""
