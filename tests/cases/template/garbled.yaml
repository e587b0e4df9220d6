cell_height: 5.04
site: {name: KuSite, width: 0.48
rails: [
