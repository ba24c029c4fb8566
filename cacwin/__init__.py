"""cacwin: analog cells for SKY130 from one typed description"""
