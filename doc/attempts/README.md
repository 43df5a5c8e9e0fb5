# Attempts at missed limits

One file a row (ROW.md): each attempt at a limit that was missed, with what was tried, the
figure it gave and the run that gave it. A row that analysis and three recorded attempts
show out of reach stays printed as unmet, with its best figure.
