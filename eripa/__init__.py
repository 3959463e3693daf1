"""ERIPA amplitude detector: measurements on the benches' output."""
