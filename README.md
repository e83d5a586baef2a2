# oneslope

oneslope is a ratiometric temperature-to-digital converter IP for SKY130.
Work in progress.
