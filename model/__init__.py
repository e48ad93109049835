"""Phase-domain model of the Echlo loop."""
