"""COBLIN measurement code shared by the benches' post scripts."""
