"""pytest setup: the project's own unit tests live in tests/; measurement code in benches/ and model/."""
