"""The real-number system model of klaxon-quench (use case 3) and its scripts."""
