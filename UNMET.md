# Unmet figures
