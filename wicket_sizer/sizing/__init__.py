"""The sizing engines: specification input and device tables -> design point."""
