"""Phase-domain model of the poiseclk loop."""
