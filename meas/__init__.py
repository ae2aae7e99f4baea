"""Measurements that the benches' post scripts run on the waveforms the decks write."""
