"""The technology: layer RC from the technology LEF, and Magic's reference wires."""
