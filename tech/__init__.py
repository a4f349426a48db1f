# Row template, layers and rules
