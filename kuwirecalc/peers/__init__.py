"""The formats that OpenSTA reads, and OpenSTA's own figures as a peer."""
